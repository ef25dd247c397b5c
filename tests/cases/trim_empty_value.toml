cathode_bias_v = 28.0
overvoltage_v = 2.0

[breakdown_v]
1 = 24.500
2 =
