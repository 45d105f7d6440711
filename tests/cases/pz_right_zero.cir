* transconductor with a feedforward capacitor, its zero in the right half plane
VBENCH_INN INN 0 dc 0 ac 1
GSTAGE OUT 0 INN 0 1m
RLOAD OUT 0 100k
CLOAD OUT 0 1p
CFORWARD INN OUT 0.1p
