# Channel 2 asks for 0.399 V, below the range.
cathode_bias_v = 28.0
overvoltage_v = 2.0

[breakdown_v]
1 = 24.500
2 = 25.601
