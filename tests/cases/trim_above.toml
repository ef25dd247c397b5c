# Channel 1 asks for 2.693 V, above the range.
cathode_bias_v = 28.0
overvoltage_v = 2.0

[breakdown_v]
1 = 23.307
2 = 24.500
