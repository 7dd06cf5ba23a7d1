* ==================================================================================================
* cornerMOSlv.lib
* Stand-in of the kit's MOS corner library, one fault a section
* ==================================================================================================

* No dl
.LIB mos_tt_mismatch
  .include params_no_dl.lib
  .include draws.lib
.ENDL mos_tt_mismatch

* A garbled delvto
.LIB mos_ss_mismatch
  .include params_garbled.lib
  .include draws.lib
.ENDL mos_ss_mismatch

* dw scaled with the area
.LIB mos_ff_mismatch
  .include params.lib
  .include draws_scaled.lib
.ENDL mos_ff_mismatch

* A missing file
.LIB mos_sf_mismatch
  .include params.lib
  .include no_such_params.lib
.ENDL mos_sf_mismatch
