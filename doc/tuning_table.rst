Band 0, frequency in GHz and model error in %:

========= ============ ======== ========= ============ ======== ========= ============ ======== =========
          tt                              slow_cold                       fast
--------- ------------------------------- ------------------------------- -------------------------------
vtune (V) transistors  model    error     transistors  model    error     transistors  model    error
========= ============ ======== ========= ============ ======== ========= ============ ======== =========
0.0       6.4118       6.4092   -0.041    6.3668       6.3719   +0.080    6.4336       6.4312   -0.038
0.1       6.4063       6.4017   -0.071    6.3626       6.3665   +0.061    6.4290       6.4248   -0.065
0.2       6.3991       6.3942   -0.076    6.3574       6.3611   +0.058    6.4230       6.4184   -0.071
0.3       6.3896       6.3867   -0.045    6.3508       6.3557   +0.078    6.4151       6.4121   -0.047
0.4       6.3769       6.3698   -0.110    6.3421       6.3432   +0.018    6.4044       6.3973   -0.111
0.6       6.3392       6.3365   -0.043    6.3139       6.3185   +0.074    6.3713       6.3681   -0.051
0.8       6.2868       6.2825   -0.068    6.2635       6.2631   -0.007    6.3229       6.3177   -0.081
1.0       6.2271       6.2274   +0.005    6.1960       6.2012   +0.084    6.2644       6.2639   -0.008
1.2       6.1704       6.1713   +0.014    6.1286       6.1333   +0.077    6.2042       6.2067   +0.041
========= ============ ======== ========= ============ ======== ========= ============ ======== =========

Band 7, frequency in GHz and model error in %:

========= ============ ======== ========= ============ ======== ========= ============ ======== =========
          tt                              slow_cold                       fast
--------- ------------------------------- ------------------------------- -------------------------------
vtune (V) transistors  model    error     transistors  model    error     transistors  model    error
========= ============ ======== ========= ============ ======== ========= ============ ======== =========
0.0       5.5751       5.5723   -0.051    5.4384       5.4403   +0.036    5.6939       5.6894   -0.079
0.1       5.5717       5.5677   -0.071    5.4359       5.4371   +0.023    5.6910       5.6854   -0.098
0.2       5.5675       5.5632   -0.076    5.4328       5.4339   +0.021    5.6873       5.6814   -0.103
0.3       5.5620       5.5587   -0.058    5.4290       5.4307   +0.032    5.6825       5.6775   -0.089
0.4       5.5546       5.5484   -0.113    5.4241       5.4236   -0.009    5.6761       5.6681   -0.142
0.6       5.5317       5.5279   -0.069    5.4087       5.4095   +0.015    5.6556       5.6496   -0.106
0.8       5.4961       5.4905   -0.103    5.3787       5.3745   -0.078    5.6221       5.6140   -0.144
1.0       5.4537       5.4519   -0.032    5.3334       5.3339   +0.009    5.5793       5.5748   -0.079
1.2       5.4143       5.4123   -0.036    5.2883       5.2878   -0.008    5.5347       5.5323   -0.044
========= ============ ======== ========= ============ ======== ========= ============ ======== =========

The largest error is 0.144%. Transistors: the tuning bench on the extracted qvco. Model: its curves
on the model bench's tables of the same corner. Both from the clean-clone CI run of commit 3a31671
(tuning and model benches, extracted qvco).
