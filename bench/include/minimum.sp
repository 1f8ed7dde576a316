* MODE
* The sensor's logic asks for the minimum mode.
vmode mode_drv 0 0
rmode mode_drv MODE 1k
