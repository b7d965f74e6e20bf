# Guard ring rule case: the groups of rings.toml with device a last

[[groups]]
cell = "case"
group = "c"
devices = ["XMc"]
tap = "ntap"
supply = "vdd"

[[groups]]
cell = "case"
group = "b"
devices = ["XMb"]
tap = "ptap"
supply = "vss"

[[groups]]
cell = "case"
group = "a"
devices = ["XMa"]
tap = "ptap"
supply = "vss"
