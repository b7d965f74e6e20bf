# Guard ring rule case: XMd is in the schematic but not in the layout

[[groups]]
cell = "case"
group = "a and d"
devices = ["XMa", "XMd"]
tap = "ptap"
supply = "vss"
