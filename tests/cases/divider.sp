Divider for the shared-library session tests
* ==========================================================================
* divider.sp   resistive divider, no PDK models
* ==========================================================================

vsup    top    0      3
rupper  top    mid    2k
rlower  mid    0      1k
.end
