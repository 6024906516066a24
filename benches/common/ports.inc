* ----------------------------------------------------------------------------
* ports.inc  VREF and RANGE feeds, and the core's enable input
* ----------------------------------------------------------------------------
* The deck sets rsel (0 for range 0, 1 for range 1). RANGE is tied to VSS or
* VSTORE through 10 kohm, as on the logger's board.
VVREF  VREFS   0       {vref}
RVREF  VREFS   VREF    10k
BRSEL  RSEL    0       v = {rsel}*v(VSTORE)
RRSEL  RSEL    RANGE   10k

* the core's enable input, an inverter on VCORE
XENP   ENO     EN      VCORE  VCORE  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XENN   ENO     EN      0      0      sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
