# Written ngspice outputs of a pole-zero run. The header comes before each
# body. Every case but the clean ones names the failure it must raise.

header = """
Note: No compatibility mode selected!


Circuit: * written pole-zero output

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Using SPARSE 1.3 as Direct Linear Solver
Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
"""

[clean]
body = """
pole(1) = -6.283185307e+06,0.0000000000e+00
pzmarker = 0.0000000000e+00
zero(1) = 6.283185307e+09,0.0000000000e+00
Note: Simulation executed from .control section 
"""

# Real part 0.5e-6 of the magnitude, inside the tolerance
[pair_just_inside]
body = """
pole(1) = 3.141592654e+00,6.283185307e+06
pole(2) = 3.141592654e+00,-6.283185307e+06
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

# Real part 2e-6 of the magnitude
[pair_just_outside]
error = "right-half-plane pole"
body = """
pole(1) = 1.256637061e+01,6.283185307e+06
pole(2) = 1.256637061e+01,-6.283185307e+06
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

[excess_zeros]
error = "2 zeros against 1 poles"
body = """
pole(1) = -6.283185307e+06,0.0000000000e+00
pzmarker = 0.0000000000e+00
zero(1) = -6.283185307e+07,0.0000000000e+00
zero(2) = -6.283185307e+08,0.0000000000e+00
Note: Simulation executed from .control section 
"""

[no_pole]
error = "no pole"
body = """
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

# The message text is taken from the strings of the ngspice 45 binary
[iteration_limit]
error = "Pole-zero iteration limit reached"
body = """
Pole-zero iteration limit reached; giving up after 200 trials
pole(1) = -6.283185307e+06,0.0000000000e+00
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

[aberrations]
error = "numerical aberrations"
body = """
Pole-zero converging to numerical aberrations; giving up after 37 trials
pole(1) = -6.283185307e+06,0.0000000000e+00
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

[garbled_number]
error = "holds no number"
body = """
pole(1) = -6.28318530-e+06,0.0000000000e+00
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

[cut_line]
error = "counts as a failed analysis"
body = """
pole(1) = -6.283185307e+06
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

[not_finite]
error = "not finite"
body = """
pole(1) = nan,0.0000000000e+00
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

[gap_in_numbers]
error = "not numbered 1 to 2"
body = """
pole(1) = -6.283185307e+06,0.0000000000e+00
pole(3) = -6.283185307e+07,0.0000000000e+00
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

[twice]
error = "printed twice"
body = """
pole(1) = -6.283185307e+06,0.0000000000e+00
pole(1) = -6.283185307e+07,0.0000000000e+00
pzmarker = 0.0000000000e+00
Note: Simulation executed from .control section 
"""

# The plot of a single root prints as `all` without the marker
[single_vector]
error = "counts as a failed analysis"
body = """
all = -6.283185307e+06,0.0000000000e+00
Note: Simulation executed from .control section 
"""

[missing_plot]
error = "no printed pole-zero plot"
body = """
Note: Simulation executed from .control section 
"""

[empty]
error = "no printed pole-zero plot"
header = ""
body = ""
