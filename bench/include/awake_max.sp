* LOGIC HELD AWAKE IN THE MAXIMUM MODE
* As awake.sp, with the minimum array asleep and the maximum array awake.
vpdlv pd_drv 0 0
vprelv pre_drv 0 0
vcprelv cpre_drv 0 0
vpdminlv pdmin_drv 0 {vddd}
vpdmaxlv pdmax_drv 0 0
rpdlv pd_drv PD_LV 1k
rprelv pre_drv PRE_LV 1k
rcprelv cpre_drv CPRE_LV 1k
rpdminlv pdmin_drv PDMIN_LV 1k
rpdmaxlv pdmax_drv PDMAX_LV 1k
