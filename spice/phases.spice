* phases: timing logic and phase line drivers
.subckt phases CLK RST_N MODE PHE PHS PHR STB EN PRE LAUNCH CAPC CAPF VDD VSS

* logic, synthesised onto kit cells
Xtiming CLK RST_N MODE PHE_L STB_L EN_L PRE_L LAUNCH_L CAPC CAPF VDD VSS adc_timing

* line drivers and wiring
Xdrivers PHE_L STB_L EN_L PRE_L LAUNCH_L PHE PHS PHR STB EN PRE LAUNCH VDD VSS phase_drivers
.ends phases

* phase_drivers: kit-cell drivers of the phase lines, with the lines' wiring
.subckt phase_drivers PHE_L STB_L EN_L PRE_L LAUNCH_L PHE PHS PHR STB EN PRE LAUNCH VDD VSS

* PHS follows PHE through a delay gate, so the input switches open at least 0.3 ns
* after the comparator-side and op-amp reset switches (bottom-plate sampling)
XdrvE PHE PHE_L VDD VSS sg13g2_buf_4
Xdelay PHS_D PHE_L VDD VSS sg13g2_dlygate4sd3_1
XdrvS PHS PHS_D VDD VSS sg13g2_buf_4

* PHR waits for both track phases to fall
Xnor PHR_N PHE_L PHS_D VDD VSS sg13g2_nor2_1
XdrvR PHR PHR_N VDD VSS sg13g2_buf_4

* plain drivers
XdrvB STB STB_L VDD VSS sg13g2_buf_4
XdrvN EN EN_L VDD VSS sg13g2_buf_4
XdrvP PRE PRE_L VDD VSS sg13g2_buf_4
XdrvL LAUNCH LAUNCH_L VDD VSS sg13g2_buf_4

* phase line wiring, about 300 um each
XWE PHE VSS cparasitic C=60f
XWS PHS VSS cparasitic C=60f
XWR PHR VSS cparasitic C=60f
XWB STB VSS cparasitic C=60f
XWN EN VSS cparasitic C=60f
XWP PRE VSS cparasitic C=60f
XWL LAUNCH VSS cparasitic C=60f
.ends phase_drivers
