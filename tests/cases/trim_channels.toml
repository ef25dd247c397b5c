# Sixteen channels spread over the whole trim range. Channels 7 and 12 ask for
# anode voltages within half an LSB of 0.40 V and 2.69 V.
cathode_bias_v = 28.0
overvoltage_v = 2.0

[breakdown_v]
1 = 24.620
2 = 23.870
3 = 25.140
4 = 24.305
5 = 23.655
6 = 24.960
7 = 25.597
8 = 24.450
9 = 23.990
10 = 25.320
11 = 24.775
12 = 23.313
13 = 24.135
14 = 25.455
15 = 23.760
16 = 24.540
