* ----------------------------------------------------------------------------
* lvr_latch.spice    Input latch, transparent while CLK is low
* ----------------------------------------------------------------------------
.subckt lvr_latch D CKL CKLB Q VDDP VSS

* input stage, clocked inverter
* D reaches gates only, never a diffusion, so a pin held high cannot
* back-power a gated VDDP.  The clocked devices sit next to X, so a D that
* moves while the latch is closed only moves the node inside the stack.
XIP1   IP    D     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ two in series, about the pull-down's strength
XIP2   X     CKL   IP   VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1
XIN2   X     CKLB  IN   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, X carries under 2 fF
XIN1   IN    D     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* output
XOP    Q     X     VDDP VDDP sg13_lv_pmos w=0.30u l=0.13u ng=1 $ small: a light X gains more than the drive into 12 fF loses
XON    Q     X     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

* feedback, clocked inverter closed while CKL is high
XFP1   FP    Q     VDDP VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1 $ minimum, it only holds X
XFP2   X     CKLB  FP   VDDP sg13_lv_pmos w=0.15u l=0.13u ng=1
XFN2   X     CKL   FN   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XFN1   FN    Q     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1

.ends lvr_latch
