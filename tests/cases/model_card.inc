* Ligduo model card for the tests, round values
.model ligduo_fit ligduo
+ drive      = 0.8
+ ifs        = 8e-3
+ vs         = 0.1
+ v0         = 0
+ dv         = 0.5e-3
+ i0         = 0
+ rdc        = 5
+ rpeak      = 300
+ fc         = 78e9
+ q          = 4
+ vlim       = 100
+ vout_drop  = 0.6
+ idd        = 27e-3
