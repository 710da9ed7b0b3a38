* ==============================================================================
* kalsa_column.spice  Sixteen-cell dual-rail column with periphery
* ==============================================================================
* The word lines are pins so that every bench, schematic or extracted, hangs
* the fifteen other columns' pass gates and wire on them. VDDW is the word-line
* drivers' own array-rail pin, tied to VDDA in use. SLP holds DOUT and DOUTB
* high while VDDS is off.

.subckt kalsa_column PCHB
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WE DIN SAE SLP DOUT DOUTB VDDA VDDW VDDS VSS

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
XC0   BL BLB WL0  VDDA VSS kalsa_bitcell
XC1   BL BLB WL1  VDDA VSS kalsa_bitcell
XC2   BL BLB WL2  VDDA VSS kalsa_bitcell
XC3   BL BLB WL3  VDDA VSS kalsa_bitcell
XC4   BL BLB WL4  VDDA VSS kalsa_bitcell
XC5   BL BLB WL5  VDDA VSS kalsa_bitcell
XC6   BL BLB WL6  VDDA VSS kalsa_bitcell
XC7   BL BLB WL7  VDDA VSS kalsa_bitcell
XC8   BL BLB WL8  VDDA VSS kalsa_bitcell
XC9   BL BLB WL9  VDDA VSS kalsa_bitcell
XC10  BL BLB WL10 VDDA VSS kalsa_bitcell
XC11  BL BLB WL11 VDDA VSS kalsa_bitcell
XC12  BL BLB WL12 VDDA VSS kalsa_bitcell
XC13  BL BLB WL13 VDDA VSS kalsa_bitcell
XC14  BL BLB WL14 VDDA VSS kalsa_bitcell
XC15  BL BLB WL15 VDDA VSS kalsa_bitcell

* ------------------------------------------------------------------------------
* Word-line drivers
* ------------------------------------------------------------------------------
XWD0   WLB0  WL0  VDDW VSS kalsa_wldrv
XWD1   WLB1  WL1  VDDW VSS kalsa_wldrv
XWD2   WLB2  WL2  VDDW VSS kalsa_wldrv
XWD3   WLB3  WL3  VDDW VSS kalsa_wldrv
XWD4   WLB4  WL4  VDDW VSS kalsa_wldrv
XWD5   WLB5  WL5  VDDW VSS kalsa_wldrv
XWD6   WLB6  WL6  VDDW VSS kalsa_wldrv
XWD7   WLB7  WL7  VDDW VSS kalsa_wldrv
XWD8   WLB8  WL8  VDDW VSS kalsa_wldrv
XWD9   WLB9  WL9  VDDW VSS kalsa_wldrv
XWD10  WLB10 WL10 VDDW VSS kalsa_wldrv
XWD11  WLB11 WL11 VDDW VSS kalsa_wldrv
XWD12  WLB12 WL12 VDDW VSS kalsa_wldrv
XWD13  WLB13 WL13 VDDW VSS kalsa_wldrv
XWD14  WLB14 WL14 VDDW VSS kalsa_wldrv
XWD15  WLB15 WL15 VDDW VSS kalsa_wldrv

* ------------------------------------------------------------------------------
* Bitline periphery
* ------------------------------------------------------------------------------
XPRE  BL BLB PCHB VDDA           kalsa_precharge
XWR   BL BLB WE DIN VDDA VSS     kalsa_wdrv

* ------------------------------------------------------------------------------
* Sense path
* ------------------------------------------------------------------------------
XLS   SAE SAEH VDDA VDDS VSS          kalsa_lshift
XSA   BL BLB SAEH OUT OUTB VDDS VSS   kalsa_latch
XRB   OUT  SLP DOUT  VDDA VSS         kalsa_rbuf
XRBB  OUTB SLP DOUTB VDDA VSS         kalsa_rbuf

.ends kalsa_column
