# Guard ring rule case: devices a and b in one ring, each in a hole of its own

[[groups]]
cell = "case"
group = "a and b"
devices = ["XMa", "XMb"]
tap = "ptap"
supply = "vss"
