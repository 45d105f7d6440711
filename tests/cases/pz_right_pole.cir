* node with a negative conductance larger than its load, a pole in the right half plane
VBENCH_INN INN 0 dc 0 ac 1
RIN INN OUT 10k
RLOAD OUT 0 10k
CLOAD OUT 0 1p
GNEGATIVE OUT 0 OUT 0 -1m
