* MODE
* The sensor's logic asks for the maximum mode.
vmode mode_drv 0 {vddd}
rmode mode_drv MODE 1k
