* Kit cells and a late-closing clock gate

* sky130_fd_sc_hd cells, read where the PDK keeps them
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* dlclkp_1 with cslow more on both local clock nodes, so its latch closes later; made by the Makefile
.include ../../build/review2/icg_late_close.sp
