# Guard ring rule case: device a alone

[[groups]]
cell = "case"
group = "a"
devices = ["XMa"]
tap = "ptap"
supply = "vss"
