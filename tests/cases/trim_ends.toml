# Anode voltages exactly at both ends of the range: 0.40 V and 2.691 V.
cathode_bias_v = 28.0
overvoltage_v = 2.0

[breakdown_v]
1 = 25.600
2 = 23.309
