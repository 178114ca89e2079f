* Ligduo model card fitted at tt by python3 -m ligduo.model
.model ligduo_fit ligduo
+ rin        = 5.378961e+01
+ drive      = 4.616508e-01
+ ifs        = 1.076127e-02
+ vs         = 9.711795e-02
+ v0         = 3.625629e-06
+ dv         = 4.737112e-04
+ i0         = -2.556719e-04
+ rdc        = 3.924693e+00
+ rpeak      = 4.943490e+02
+ fc         = 9.381733e+10
+ q          = 1.500000e+01
+ gin        = 5.067311e-03
+ cin        = 4.241386e-14
+ vsw        = 1.775559e-01
+ vlim       = 1.772502e-01
+ gain       = 8.661512e+00
+ gain_dc    = 2.169029e+00
+ fc_out     = 8.014023e+10
+ q_out      = 3.085297e+00
+ vlim_out   = 6.151611e+00
+ vout_drop  = 6.183351e-01
+ idd        = 2.713504e-02
