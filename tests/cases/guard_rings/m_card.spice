* Guard ring rule case: XMa written as an M card of sg13_hv_nmos, which the kit defines as a subcircuit
.subckt case vss vdd
MMa da ga sa vss sg13_hv_nmos w=2u l=0.5u
XMb db gb sb vss sg13_hv_nmos w=3u l=0.6u ng=1
XMc dc gc sc vdd sg13_hv_pmos w=2u l=0.5u ng=1
.ends case
