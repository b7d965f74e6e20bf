# Guard ring rule case: a row whose devices list holds a blank name after a real one

[[groups]]
cell = "case"
group = "a"
devices = ["XMa", " "]
tap = "ptap"
supply = "vss"
