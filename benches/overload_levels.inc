* overload bench levels: typed out by tools/make_overload_levels.py
vdiff vd 0 pwl(
+ 0.0000e+00 +0.000000
+ 5.5000e-08 +0.000000
+ 5.6000e-08 +0.000000
+ 1.5500e-07 +0.000000
+ 1.5600e-07 +0.200000
+ 2.5500e-07 +0.200000
+ 2.5600e-07 -0.200000
+ 3.5500e-07 -0.200000
+ 3.5600e-07 +1.200000
+ 4.5500e-07 +1.200000
+ 4.5600e-07 -1.200000
+ 5.5500e-07 -1.200000
+ 5.5600e-07 +1.200000
+ 6.5500e-07 +1.200000
+ 6.5600e-07 -1.200000
+ 7.5500e-07 -1.200000
+ 7.5600e-07 +1.200000
+ 8.5500e-07 +1.200000
+ 8.5600e-07 +0.300000
+ 9.5500e-07 +0.300000
+ 9.5600e-07 -0.100000
+ 1.0550e-06 -0.100000
+ 1.0560e-06 +0.250000
+ 1.1550e-06 +0.250000
+ 1.1560e-06 -0.300000
+ 1.2550e-06 -0.300000
+ 1.2560e-06 +1.200000
+ 1.3550e-06 +1.200000
+ 1.3560e-06 -1.200000
+ 1.4550e-06 -1.200000
+ 1.4560e-06 +1.200000
+ 1.5550e-06 +1.200000
+ 1.5560e-06 -1.200000
+ 1.6550e-06 -1.200000
+ 1.6560e-06 +1.200000
+ 1.7550e-06 +1.200000
+ 1.7560e-06 -0.250000
+ 1.8550e-06 -0.250000
+ 1.8560e-06 +0.150000
+ 1.9550e-06 +0.150000
+ 1.9560e-06 -0.350000
+ 2.0550e-06 -0.350000
+ 2.0560e-06 +0.200000
+ )
vshift vcmshift 0 pwl(
+ 0.0000e+00 +0.000000
+ 5.5000e-08 +0.000000
+ 5.6000e-08 +0.000000
+ 1.5500e-07 +0.000000
+ 1.5600e-07 +0.000000
+ 2.5500e-07 +0.000000
+ 2.5600e-07 +0.000000
+ 3.5500e-07 +0.000000
+ 3.5600e-07 +0.200000
+ 4.5500e-07 +0.200000
+ 4.5600e-07 +0.200000
+ 5.5500e-07 +0.200000
+ 5.5600e-07 +0.200000
+ 6.5500e-07 +0.200000
+ 6.5600e-07 +0.200000
+ 7.5500e-07 +0.200000
+ 7.5600e-07 +0.200000
+ 8.5500e-07 +0.200000
+ 8.5600e-07 +0.000000
+ 9.5500e-07 +0.000000
+ 9.5600e-07 +0.000000
+ 1.0550e-06 +0.000000
+ 1.0560e-06 +0.000000
+ 1.1550e-06 +0.000000
+ 1.1560e-06 +0.000000
+ 1.2550e-06 +0.000000
+ 1.2560e-06 -0.200000
+ 1.3550e-06 -0.200000
+ 1.3560e-06 -0.200000
+ 1.4550e-06 -0.200000
+ 1.4560e-06 -0.200000
+ 1.5550e-06 -0.200000
+ 1.5560e-06 -0.200000
+ 1.6550e-06 -0.200000
+ 1.6560e-06 -0.200000
+ 1.7550e-06 -0.200000
+ 1.7560e-06 +0.000000
+ 1.8550e-06 +0.000000
+ 1.8560e-06 +0.000000
+ 1.9550e-06 +0.000000
+ 1.9560e-06 +0.000000
+ 2.0550e-06 +0.000000
+ 2.0560e-06 +0.000000
+ )
