* Guard ring rule case: a device line without its length
.subckt case vss vdd
XMa da ga sa vss sg13_hv_nmos w=2u l=0.5u ng=1
XMb db gb sb vss sg13_hv_nmos w=3u ng=1
XMc dc gc sc vdd sg13_hv_pmos w=2u l=0.5u ng=1
.ends case
