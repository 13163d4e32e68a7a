* a stand-in corner library whose fast mismatch section includes one file more than the typical one
.LIB mos_tt
.include transistors_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
.include transistors_mismatch.lib
.include transistors_mod_mismatch.lib
.ENDL mos_tt_mismatch

.LIB mos_ff_mismatch
.include transistors_mismatch.lib
.include transistors_mod_mismatch.lib
.include extra.lib
.ENDL mos_ff_mismatch

.LIB mos_ss_mismatch
.include transistors_mismatch.lib
