* ----------------------------------------------------------------------------
* supplies.inc    Steady supplies of the macro and of the bench drivers
* ----------------------------------------------------------------------------
* VVDD feeds the macro alone, so that its current is the macro's.  VVDRV
* feeds the input drivers and the output loads of macro_pins.inc.
VVDD   VDD   0 {vdd}
VVDRV  VDRV  0 {vdd}
