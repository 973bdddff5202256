* ----------------------------------------------------------------------------
* div_release.sp: first divider counts after a phase-aligned release
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- eight phases at each N
.control
set moduli = ( 8 10 12 16 )
set phases = ( 0 1 2 3 4 5 6 7 )
.endc

.include benches/div_first_count.spice
.end
