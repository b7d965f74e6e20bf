# Guard ring rule case: a p-device listed for a ptap ring

[[groups]]
cell = "case"
group = "c"
devices = ["XMc"]
tap = "ptap"
supply = "vss"
