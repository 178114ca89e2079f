* Ligduo model card fitted at tt by python3 -m ligduo.model
.model ligduo_fit ligduo
+ rin        = 5.379399e+01
+ drive      = 4.628034e-01
+ ifs        = 1.078130e-02
+ vs         = 9.711796e-02
+ v0         = 3.625600e-06
+ dv         = 4.737112e-04
+ i0         = -2.556719e-04
+ rdc        = 3.934893e+00
+ rpeak      = 5.095423e+02
+ fc         = 8.337343e+10
+ q          = 1.500000e+01
+ gin        = 4.238677e-03
+ cin        = 1.997378e-14
+ vsw        = 1.565108e-01
+ vlim       = 1.751135e-01
+ gain       = 8.393066e+00
+ gain_dc    = 2.168628e+00
+ fc_out     = 8.370735e+10
+ q_out      = 3.059692e+00
+ vlim_out   = 6.093057e+00
+ vout_drop  = 6.180278e-01
+ idd        = 2.713483e-02
