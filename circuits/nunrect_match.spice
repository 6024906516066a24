* ----------------------------------------------------------------------------
* nunrect_match.spice  Fixed L-match, 50 ohm to the multiplier input
* ----------------------------------------------------------------------------
* The coil is off the drawn core: an ideal inductor with the series loss of
* Q 15 at 915 MHz. The values were tuned once on the extracted multiplier at
* typical for the best worst case of 860, 915 and 960 MHz, and are held for
* every corner.
.subckt nunrect_match RF RFIN VSS
.param lcoil = 50n
.param rcoil = {2*3.14159265*915e6*lcoil/15}

LCOIL RF    RL     {lcoil}
RCOIL RL    RFIN   {rcoil}
XCSH  RFIN  VSS    sky130_fd_pr__cap_mim_m3_1 w=9  l=9         ; 0.17 pF with the multiplier's 0.40 pF

* pad and wire-load estimates
CWRF  RF    VSS    30f
CWIN  RFIN  VSS    10f
.ends nunrect_match
