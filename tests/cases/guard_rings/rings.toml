# Guard ring rule case: every drawn device in a ring of its own, device a first

[[groups]]
cell = "case"
group = "a"
devices = ["XMa"]
tap = "ptap"
supply = "vss"

[[groups]]
cell = "case"
group = "b"
devices = ["XMb"]
tap = "ptap"
supply = "vss"

[[groups]]
cell = "case"
group = "c"
devices = ["XMc"]
tap = "ntap"
supply = "vdd"
