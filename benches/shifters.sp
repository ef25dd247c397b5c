Level shifters probe
.param vddh=3.3
V1 a 0 {vdd}
R1 a 0 1k
V2 b 0 {vddh}
R2 b 0 1k
.tran 1n 10n
.meas tran va find v(a) at=5n
.end
