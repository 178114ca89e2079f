* Ligduo model card for the tests, round values
.model ligduo_fit ligduo
+ rin        = 50
+ drive      = 0.6
+ ifs        = 8e-3
+ vs         = 0.1
+ v0         = 0
+ dv         = 0.5e-3
+ i0         = 0
+ rdc        = 5
+ rpeak      = 300
+ fc         = 78e9
+ q          = 4
+ gin        = 2e-3
+ cin        = 10e-15
+ vsw        = 0.1
+ vlim       = 100
+ gain       = 3
+ gain_dc    = 2
+ fc_out     = 80e9
+ q_out      = 1
+ vlim_out   = 100
+ vout_drop  = 0.6
+ idd        = 27e-3
