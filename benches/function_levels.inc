* function bench levels: typed out by tools/make_levels.py, seed 7
vdiff vd 0 pwl(
+ 0.0000e+00 +0.000000
+ 5.5000e-08 +0.000000
+ 5.6000e-08 +0.000000
+ 1.5500e-07 +0.000000
+ 1.5600e-07 +0.100076
+ 2.5500e-07 +0.100076
+ 2.5600e-07 +0.317771
+ 3.5500e-07 +0.317771
+ 3.5600e-07 +0.220549
+ 4.5500e-07 +0.220549
+ 4.5600e-07 +0.400000
+ 5.5500e-07 +0.400000
+ 5.5600e-07 -0.400000
+ 6.5500e-07 -0.400000
+ 6.5600e-07 +0.400000
+ 7.5500e-07 +0.400000
+ 7.5600e-07 -0.400000
+ 8.5500e-07 -0.400000
+ 8.5600e-07 +0.256983
+ 9.5500e-07 +0.256983
+ 9.5600e-07 +0.237656
+ 1.0550e-06 +0.237656
+ 1.0560e-06 -0.025652
+ 1.1550e-06 -0.025652
+ 1.1560e-06 -0.157574
+ 1.2550e-06 -0.157574
+ 1.2560e-06 -0.400000
+ 1.3550e-06 -0.400000
+ 1.3560e-06 +0.400000
+ 1.4550e-06 +0.400000
+ 1.4560e-06 -0.043939
+ 1.5550e-06 -0.043939
+ 1.5560e-06 +0.003639
+ 1.6550e-06 +0.003639
+ 1.6560e-06 +0.042798
+ )
