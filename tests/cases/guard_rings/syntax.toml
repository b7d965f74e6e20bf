# Guard ring rule case: a row that is not TOML

[[groups]]
cell = "case"
group = "a"
devices = ["XMa", "XMb"
tap = "ptap"
supply = "vss"
