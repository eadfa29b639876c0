* Estimated wire loads of the schematic, dropped once the column is drawn

* BITLINES
* Metal2 over 16 cells of about 2.6 um and the column periphery, near 45 um,
* at about 0.18 fF/um with both neighbours, so 8 fF a line
.subckt bitline_wires WBL WBLB RBL RBLB VSS
C0 WBL VSS 8f
C1 WBLB VSS 8f
C2 RBL VSS 8f
C3 RBLB VSS 8f
.ends

* WORDLINES
* Metal1 across 16 columns of about 3.6 um and the driver's strap, near 65 um,
* at about 0.17 fF/um, so 11 fF a line
.subckt wordline_wire WL VSS
C0 WL VSS 11f
.ends

* COLUMN CONTROL
* PCH_B, SE and WD each run across 16 columns and up from clock_gen, near 90 um
* at about 0.2 fF/um, so 18 fF a line
.subckt control_wire LINE VSS
C0 LINE VSS 18f
.ends
