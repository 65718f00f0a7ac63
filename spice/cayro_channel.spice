* Cayro readout channel

.subckt cayro_channel VDD VSS VREFA REFP REFN VISET SBIAS SENSE CLK RST_N PD TEST
+ ZA7 ZA6 ZA5 ZA4 ZA3 ZA2 ZA1 ZA0 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE

* Bias the op-amp and the V-to-I amplifier
xbias VDD VSS PD ib_tia ib_vi cayro_bias

* Amplify; FB joins VOUT here and is split only by the loop bench
xtia VDD VSS PD rstsw TEST VREFA SBIAS SENSE sum vout vout VISET iset ib_tia cayro_tia

* Cancel the baseline; ISENSE joins ISET here and is split only by the V-to-I loop bench
xidac VDD VSS PD rstsw VREFA iset iset sum ib_vi
+ ZA7 ZA6 ZA5 ZA4 ZA3 ZA2 ZA1 ZA0 cayro_idac

* Convert
* The comparator's preamplifier mirrors the amplifier's bias diode on ib_tia
xsar VDD VSS vout REFP REFN VREFA ib_tia CLK RST_N PD rstsw
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE cayro_sar

* Estimate the wiring between blocks
C_wsum sum VSS 20f
C_wvout vout VSS 30f
C_wiset iset VSS 10f
C_wrstsw rstsw VSS 30f
.ends cayro_channel
