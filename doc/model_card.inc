* Ligduo model card fitted at tt by python3 -m ligduo.model
.model ligduo_fit ligduo
+ drive      = 7.830957e-01
+ ifs        = 8.584632e-03
+ vs         = 9.708690e-02
+ v0         = 3.690880e-06
+ dv         = 4.733446e-04
+ i0         = -2.556283e-04
+ rdc        = 6.689583e+00
+ rpeak      = 1.355782e+03
+ fc         = 7.762681e+10
+ q          = 2.699614e+01
+ vlim       = 4.892783e-01
+ vout_drop  = 6.183987e-01
+ idd        = 2.710611e-02
