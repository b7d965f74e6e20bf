* Guard ring rule case: the drawn devices and an X call of the kit's sg13_lv_nmos, a MOS the rule does not read
.subckt case vss vdd
XMa da ga sa vss sg13_hv_nmos w=2u l=0.5u ng=1
XMb db gb sb vss sg13_hv_nmos w=3u l=0.6u ng=1
XMc dc gc sc vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMl dl gl sl vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends case
