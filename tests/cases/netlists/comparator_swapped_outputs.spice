* Test case: the comparator with its outputs swapped at the subcircuit's ports
* Double-tail latched comparator: outp goes high when inp is above inn, both reset low while latch is low
.subckt comparator vdd vss inp inn latch outn outp
* clock inverter for the latch tail
XMclkn latchb latch vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMclkp latchb latch vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
* preamplifier, integrating on dp and dn while latch is high
XMtail tail latch vss vss sg13_hv_nmos w=1u l=2u ng=1
XMin1 dp inp tail vss sg13_hv_nmos w=1u l=0.45u ng=1
XMin2 dn inn tail vss sg13_hv_nmos w=1u l=0.45u ng=1
XMreset1 dp latch vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMreset2 dn latch vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
* regenerative latch
XMtop top latchb vdd vdd sg13_hv_pmos w=3u l=0.4u ng=1
XMlatp1 outp outn top vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMlatp2 outn outp top vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMlatn1 outp outn vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMlatn2 outn outp vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMdrive1 outp dp vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMdrive2 outn dn vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends comparator
