# The element values of Fig. 3 of "Power Analysis of VLSI Interconnect with RLC Tree Models and Model
# Reduction" (Section 4), in ohms, henries and farads, and the step through R1 in volts. R1 stands for
# the driver and has no inductor.
step = 3.3

[elements]
R1 = 10.0
R2 = 72.0
R3 = 34.0
R4 = 96.0
R5 = 72.0
R6 = 10.0
R7 = 120.0
R8 = 24.0
R9 = 48.0
R10 = 24.0
L2 = 5.85e-9
L3 = 2.76e-9
L4 = 7.80e-9
L5 = 5.85e-9
L6 = 0.81e-9
L7 = 9.75e-9
L8 = 1.95e-9
L9 = 3.9e-9
L10 = 1.95e-9
C1 = 0.114e-12
C2 = 1.238e-12
C3 = 0.021e-12
C4 = 0.028e-12
C5 = 0.007e-12
C6 = 1.048e-12
C7 = 0.47e-12
C8 = 0.2e-12
C9 = 0.007e-12
C10 = 0.2e-12
