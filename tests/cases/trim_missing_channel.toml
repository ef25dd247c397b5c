# Channel 2 is missing and channel 3 is given in its place.
cathode_bias_v = 28.0
overvoltage_v = 2.0

[breakdown_v]
1 = 24.500
3 = 24.600
