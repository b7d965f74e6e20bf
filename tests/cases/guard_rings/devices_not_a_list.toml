# Guard ring rule case: a row whose devices are one name, not a list of names

[[groups]]
cell = "case"
group = "a"
devices = "XMa"
tap = "ptap"
supply = "vss"
