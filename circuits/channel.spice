* warbl channel
.subckt channel VDD VSS IPTAT INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 RST CLAMP BS_X BR_X TP_X TR_X BS_Y BR_Y TP_Y TR_Y BS_Z BR_Z TP_Z TR_Z UP DN
XBIAS VDD VSS IPTAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 INP INN IB_OTA IB_INT IB_CMP IB_TH bias
XPRE VDD VSS INP INN IB_OTA IOUT preamp
XINT VDD VSS IB_INT IOUT VREF VREF_AMP VPRE RST CLAMP BS_X BR_X TP_X TR_X BS_Y BR_Y TP_Y TR_Y BS_Z BR_Z TP_Z TR_Z OUT CDS integrator
XCMP VDD VSS IB_CMP CDS VTH_HI VTH_LO UP DN comparator
XTH VDD VSS IB_TH VREF VREF_AMP VTH_HI VTH_LO VPRE threshold
.ends channel
