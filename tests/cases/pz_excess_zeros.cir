* two lead networks, each a current-controlled source, then one lag: two zeros over one pole
VBENCH_INN INN 0 dc 0 ac 1
RLEAD INN A 1k
CLEAD INN A 1p
VSENSE A 0 0
HLEAD B 0 VSENSE 1k
RSECOND B C 1k
CSECOND B C 2p
VSENSE2 C 0 0
HSECOND E 0 VSENSE2 1k
RLAG E OUT 1k
CLAG OUT 0 0.5p
