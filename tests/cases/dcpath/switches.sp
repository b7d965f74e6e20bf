switches: a capacitor node behind an NMOS switch on its source side and one behind a PMOS on its drain side
.param on_n=0 on_p=0
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vgn gn 0 {vdd*on_n}
vgp gp 0 {vdd*(1-on_p)}
XMn vcm gn a 0 sg13_hv_nmos w=1u l=0.45u ng=1
ca a 0 1p
XMp b gp vcm vdd sg13_hv_pmos w=1u l=0.4u ng=1
cb b 0 1p
.end
