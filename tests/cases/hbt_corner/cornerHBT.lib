* corner library for the tests of measure.settled
.LIB hbt_typ
.param vbic_re=1.0
.include missing_mod.lib
.ENDL hbt_typ

.LIB hbt_bcs
.param vbic_re=0.73
.include hbt_mod.lib
.ENDL hbt_bcs

.LIB hbt_typ_mismatch
.param vbic_re=1.0
.include hbt_mod_mismatch.lib
.ENDL hbt_typ_mismatch
