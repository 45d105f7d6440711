* transconductor with a feedforward capacitor and a 3 kOhm nulling resistor, its zero in the left half plane
VBENCH_INN INN 0 dc 0 ac 1
GSTAGE OUT 0 INN 0 1m
RLOAD OUT 0 100k
CLOAD OUT 0 1p
RNULL INN FORWARD 3k
CFORWARD FORWARD OUT 0.1p
