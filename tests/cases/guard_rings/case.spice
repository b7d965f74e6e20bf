* Guard ring rule case: three drawn devices on nets of their own, and XMd, which no case draws
.subckt case vss vdd
XMa da ga sa vss sg13_hv_nmos w=2u l=0.5u ng=1
XMb db gb sb vss sg13_hv_nmos w=3u l=0.6u ng=1
XMc dc gc sc vdd sg13_hv_pmos w=2u l=0.5u ng=1
XMd dd gd sd vss sg13_hv_nmos w=1u l=0.5u ng=1
.ends case
