* ============================================================================
* amp.spice  OTA with its boosters and CMFB
* ============================================================================

.subckt amp INP INN OUTP OUTN VOCM IBIAS P1 P1B P2 P2B VCMI VRST VDD VSS

XOTA  INP INN OUTP OUTN CMCTL GNP GNN AP AN GPP GPN CP CN IBIAS
+     VA VC VCMI VRST VBCM PBIAS NCAS PCAS VDD VSS ota
XBN   AP AN GNP GNN VA PBIAS IBIAS NCAS PCAS VDD VSS boost_n
XBP   CP CN GPP GPN VC PBIAS IBIAS NCAS PCAS VDD VSS boost_p
XCMFB OUTP OUTN CMCTL VOCM VBCM P1 P1B P2 P2B VDD VSS cmfb

.ends amp
