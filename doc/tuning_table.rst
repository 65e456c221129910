Band 0, frequency in GHz and model error in %:

========= ============ ======== ========= ============ ======== ========= ============ ======== =========
          tt                              slow_cold                       fast
--------- ------------------------------- ------------------------------- -------------------------------
vtune (V) transistors  model    error     transistors  model    error     transistors  model    error
========= ============ ======== ========= ============ ======== ========= ============ ======== =========
0.0       6.4341       6.4295   -0.072    6.3875       6.3918   +0.068    6.4565       6.4529   -0.056
0.1       6.4273       6.4201   -0.113    6.3827       6.3854   +0.043    6.4507       6.4445   -0.096
0.2       6.4184       6.4107   -0.120    6.3766       6.3791   +0.039    6.4429       6.4361   -0.106
0.3       6.4065       6.4014   -0.079    6.3687       6.3727   +0.063    6.4324       6.4278   -0.072
0.4       6.3906       6.3812   -0.147    6.3582       6.3573   -0.014    6.4180       6.4092   -0.138
0.6       6.3458       6.3414   -0.068    6.3232       6.3268   +0.056    6.3763       6.3725   -0.058
0.8       6.2878       6.2833   -0.072    6.2647       6.2643   -0.006    6.3204       6.3164   -0.064
1.0       6.2264       6.2270   +0.010    6.1933       6.1995   +0.101    6.2579       6.2598   +0.031
1.2       6.1724       6.1727   +0.005    6.1283       6.1326   +0.069    6.1986       6.2029   +0.068
========= ============ ======== ========= ============ ======== ========= ============ ======== =========

Band 7, frequency in GHz and model error in %:

========= ============ ======== ========= ============ ======== ========= ============ ======== =========
          tt                              slow_cold                       fast
--------- ------------------------------- ------------------------------- -------------------------------
vtune (V) transistors  model    error     transistors  model    error     transistors  model    error
========= ============ ======== ========= ============ ======== ========= ============ ======== =========
0.0       5.5824       5.5799   -0.044    5.4452       5.4474   +0.041    5.7015       5.6982   -0.059
0.1       5.5783       5.5744   -0.071    5.4423       5.4437   +0.026    5.6979       5.6930   -0.085
0.2       5.5731       5.5688   -0.077    5.4387       5.4400   +0.023    5.6931       5.6878   -0.093
0.3       5.5662       5.5633   -0.053    5.4342       5.4363   +0.037    5.6868       5.6827   -0.072
0.4       5.5569       5.5506   -0.114    5.4284       5.4275   -0.016    5.6781       5.6706   -0.132
0.6       5.5286       5.5255   -0.056    5.4090       5.4101   +0.019    5.6510       5.6468   -0.075
0.8       5.4886       5.4849   -0.068    5.3728       5.3697   -0.058    5.6113       5.6063   -0.090
1.0       5.4453       5.4457   +0.007    5.3247       5.3272   +0.045    5.5654       5.5651   -0.007
1.2       5.4087       5.4081   -0.011    5.2824       5.2826   +0.002    5.5223       5.5231   +0.016
========= ============ ======== ========= ============ ======== ========= ============ ======== =========

The largest error is 0.147%. Transistors: the tuning bench on the extracted qvco. Model: its curves
on the model bench's tables of the same corner. Both from single-bench runs on the circuit of commit
afce815 (signoff sim of the tuning and model benches at each corner, extracted qvco with the
schematic bias, buffers and inductors).
