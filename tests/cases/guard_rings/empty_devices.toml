# Guard ring rule case: a row whose devices list is empty

[[groups]]
cell = "case"
group = "a"
devices = []
tap = "ptap"
supply = "vss"
