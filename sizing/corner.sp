* opabias sizing: the kit's models at one corner (a header, included by bench.sp)
* The kit's own .lib section for the process (combined/sky130.lib.spice: tt, ss, ff, sf,
* fs), read out with whole paths so that ngspice loads only the continuous model set, with
* the resistor and capacitor files of the corner's passive extreme swapped in, as the
* project's signoff corners do. The script fills the @...@ fields for each corner:
*   @KIT@      $PDK_ROOT/sky130A/libs.tech/combined
*   @PROCESS@  tt ss ff sf fs
*   @RES@ @CAP@        nom, low or high (the continuous parameter files)
*   @RESC@ @CAPC@      typical, low or high (the rescap files)
*   @TEMP@ @VDD@       Celsius, volts
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @KIT@/continuous/parameters_fet_@PROCESS@.spice
.include @KIT@/continuous/parameters_res_@RES@.spice
.include @KIT@/continuous/parameters_cap_@CAP@.spice
.include @KIT@/continuous/models_global.spice
.include @KIT@/continuous/models_fet.spice
.include @KIT@/continuous/models_bjt.spice
.include @KIT@/continuous/models_diodes.spice
.include @KIT@/continuous/models_resistors.spice
.include @KIT@/continuous/models_capacitors.spice
.include @KIT@/corners/@PROCESS@.spice
.include @KIT@/corners/@PROCESS@/specialized_cells.spice
.include @KIT@/rescap/res_@RESC@__cap_@CAPC@.spice
.include @KIT@/rescap/res_@RESC@__cap_@CAPC@__lin.spice
.option seed=1
.temp @TEMP@
.param vdd=@VDD@
