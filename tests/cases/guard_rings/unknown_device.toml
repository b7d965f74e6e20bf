# Guard ring rule case: XMz is in neither the schematic nor the layout

[[groups]]
cell = "case"
group = "a and z"
devices = ["XMa", "XMz"]
tap = "ptap"
supply = "vss"
