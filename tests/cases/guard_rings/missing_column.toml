# Guard ring rule case: a row without its supply

[[groups]]
cell = "case"
group = "a"
devices = ["XMa"]
tap = "ptap"
