* ----------------------------------------------------------------------------
* nunrect.spice  Nunrect harvester top level
* ----------------------------------------------------------------------------
.subckt nunrect RF VSTORE VCORE EN RANGE VREF VSS
xmatch    RF      RFIN    VSS                                          nunrect_match
xrect     RFIN    VSTORE  VSS                                          nunrect_rectifier
xhk       VSTORE  VCORE   EN     RANGE  VREF   VSS                     nunrect_housekeeping
.ends nunrect

* ----------------------------------------------------------------------------
* Housekeeping: reference, monitor, limiter and load switch, all on VSTORE.
* It shares only VSTORE and VSS with the match and multiplier, so a bench
* that holds VSTORE may simulate the two apart and add their currents.
* ----------------------------------------------------------------------------
.subckt nunrect_housekeeping VSTORE VCORE EN RANGE VREF VSS
xref      VSTORE  VSS     PBIAS   NBIAS                                nunrect_reference
xmon      VSTORE  VSS     VREF    RANGE  PBIAS  NBIAS  EN  ENB  LIMTAP nunrect_monitor
xlim      VSTORE  VSS     VREF    LIMTAP                               nunrect_limiter
xsw       VSTORE  VCORE   ENB                                          nunrect_switch

* wire-load estimates between blocks
CWPB      PBIAS   VSS     5f
CWNB      NBIAS   VSS     5f
CWLT      LIMTAP  VSS     4f
CWEB      ENB     VSS     4f
.ends nunrect_housekeeping
