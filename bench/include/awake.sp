* LOGIC HELD AWAKE
* Minimum mode: power-down, both precharges and the minimum array's power-down held low, the
* maximum array's held high, each through the sequencer's output resistance.
vpdlv pd_drv 0 0
vprelv pre_drv 0 0
vcprelv cpre_drv 0 0
vpdminlv pdmin_drv 0 0
vpdmaxlv pdmax_drv 0 {vddd}
rpdlv pd_drv PD_LV 1k
rprelv pre_drv PRE_LV 1k
rcprelv cpre_drv CPRE_LV 1k
rpdminlv pdmin_drv PDMIN_LV 1k
rpdmaxlv pdmax_drv PDMAX_LV 1k
