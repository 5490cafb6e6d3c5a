* vdrv_nom.inc: the driver rail's nominal level, the regulator's reference VREF
* (the architecture, Operating point). Every bench takes 0.87 V from here.
.param vdrv_nom=0.87
