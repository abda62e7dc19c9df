* miyo_vernier: the converter with its timing logic
.subckt miyo_vernier VIN VREFP VREFN IBIAS CLK RST_N MODE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CAPC CAPF CT0 CT1 CT2 CT3 CT4 CT5 CT6
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS

* timing logic, synthesised onto kit cells
Xtiming CLK RST_N MODE PHE_L STB_L EN_L PRE_L LAUNCH_L CAPC CAPF VDD VSS adc_timing

* converter below the logic
Xanalog PHE_L STB_L EN_L PRE_L LAUNCH_L VIN VREFP VREFN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CT0 CT1 CT2 CT3 CT4 CT5 CT6
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS miyo_analog
.ends miyo_vernier

* miyo_analog: the phase line drivers and the analog converter they drive
.subckt miyo_analog PHE_L STB_L EN_L PRE_L LAUNCH_L VIN VREFP VREFN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CT0 CT1 CT2 CT3 CT4 CT5 CT6
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS

* phase line drivers
Xdrivers PHE_L STB_L EN_L PRE_L LAUNCH_L PHE PHS PHR STB EN PRE LAUNCH VDD VSS phase_drivers

* converter
Xcore PHE PHS PHR STB EN PRE LAUNCH VIN VREFP VREFN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CT0 CT1 CT2 CT3 CT4 CT5 CT6
+ FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 FT10 FT11 FT12 FT13 FT14 FT15 FT16 FT17 FT18 FT19 FT20 FT21 FT22 FT23 FT24 FT25 FT26 FT27 FT28 FT29 FT30 FT31 FT32 FT33 FT34 FT35 FT36 FT37 FT38 FT39 FT40 FT41 FT42 FT43 FT44 FT45 FT46 FT47 VDD VSS miyo_core
.ends miyo_analog
