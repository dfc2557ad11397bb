* DOBEX top level: second-order CT delta-sigma modulator with SCR feedback DAC

.subckt dobex VDD VSS INP INN VREFP VREFN VCM CLK EN TEST BS TEST_DONE TEST_FAIL
xbias EN IB1 IB2 READY VDD VSS bias

* loop-break ports joined here: OTA output, C1 output plate, CMFB sense
xcore INP INN TEST VCM VREFP VREFN IB1 RST RSTB P1 P1B P2 Q1N Q1PB Q0N Q0PB
+ O1P O1N O1P O1N O1P O1N VDD VSS SUMP SUMN core
xint2 O1P O1N VCM VREFP VREFN IB2 RST RSTB T1N T1PB T0N T0PB
+ O2P O2N O2P O2N O2P O2N VDD VSS int2

xcomp O2P O2N CKC D DB VALID VDD VSS comp
xclkgen CLK EN READY D DB VALID RUN RST RSTB CKC P1 P1B P2 P2B Q1N Q1PB Q0N Q0PB
+ T1N T1PB T0N T0PB BS VDD VSS clkgen

* production test logic, cleared while RUN is low
xtest BS CLK RUN TEST TEST_DONE TEST_FAIL VDD VSS dobex_test
.ends dobex
