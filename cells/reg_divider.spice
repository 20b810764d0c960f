* ============================================================================
* reg_divider.spice  Level-select rhigh divider for the regulator
* ============================================================================

.subckt reg_divider VDDA VSS VDD fb lvl

* six equal rhigh units of 1.67 MOhm
XR1  VDDA n5  VSS rhigh w=0.5u l=564u  $ 10 MOhm string, minimum load
XR2  n5   t6  VSS rhigh w=0.5u l=564u  $ same unit
XR3  t6   t8  VSS rhigh w=0.5u l=564u  $ same unit
XR4  t8   n2  VSS rhigh w=0.5u l=564u  $ same unit
XR5  n2   n1  VSS rhigh w=0.5u l=564u  $ same unit
XR6  n1   VSS VSS rhigh w=0.5u l=564u  $ same unit

* speed-up capacitors, one per section
* Top and bottom take capacitors near the inverse of their resistance, the
* bottom one less the tap's shunt capacitance. The middle one is 23 % above,
* which puts the 0.80 V tap within 1 % of VDDA on the ramp and the 0.60 V tap
* 2.5 % behind it.
XCt  VDDA t6  cap_cmim w=28u l=28u  $ 1.18 pF, top section
XCm  t6   t8  cap_cmim w=44u l=44u  $ 2.9 pF, middle section
XCb  t8   VSS cap_cmim w=21u l=21u  $ 0.66 pF, bottom section, trimmed

* tap select: t8 for the 0.80 V level, t6 for 0.60 V
Xinv  lvl_n lvl VDD VSS sg13g2_inv_1
XSa   fb lvl_n t8 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.4 V switch, long for leakage
XSb   fb lvl   t6 VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ same as XSa

.ends reg_divider
