# Guard ring rule case: a tap type that does not exist

[[groups]]
cell = "case"
group = "a"
devices = ["XMa"]
tap = "ptap1"
supply = "vss"
