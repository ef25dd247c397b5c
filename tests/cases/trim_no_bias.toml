overvoltage_v = 2.0

[breakdown_v]
1 = 24.500
2 = 24.600
