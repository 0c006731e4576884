* warbl channel
.subckt channel VDD VSS IPTAT INP INN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 RST CLAMP PRE_A UPS_A DNS_A PRE_B UPS_B DNS_B UP DN
XBIAS VDD VSS IPTAT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 INP INN IB_OTA IB_INT IB_CMP IB_TH bias
XPRE VDD VSS INP INN IB_OTA IOUT preamp
XINT VDD VSS IB_INT IOUT VREF VPRE RST CLAMP PRE_A UPS_A DNS_A PRE_B UPS_B DNS_B OUT CDS integrator
XCMP VDD VSS IB_CMP CDS VTH_HI VTH_LO UP DN comparator
XTH VDD VSS IB_TH VREF VTH_HI VTH_LO VPRE threshold
.ends channel
