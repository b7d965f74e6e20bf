# Written from the output of python3 -m menos.settle --run --extracted --corner tt,ss_hot,ff_cold
# at commit 9677b56 on this machine: settle_hg_ns and settle_lg_ns of the channel with both
# modulators as signoff extracts them, and the digest of the sizes files that run used
sizes_digest = "9ae1fe7cb461"

[settle_ns.tt]
hg = 42.24
lg = 41.07

[settle_ns.ss_hot]
hg = 53.74
lg = 50.62

[settle_ns.ff_cold]
hg = 34.04
lg = 32.72
