* Guard ring rule case: the subcircuit breaks off before its .ends
.subckt case vss vdd
XMa da ga sa vss sg13_hv_nmos w=2u l=0.5u ng=1
XMb db gb sb vss sg13_hv_nmos w=3u l=0.6u ng=1
