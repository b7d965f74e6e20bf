# Guard ring rule case: a column the rule does not know

[[groups]]
cell = "case"
group = "a"
devices = ["XMa"]
tap = "ptap"
supply = "vss"
layer = "Activ"
