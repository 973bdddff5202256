* ----------------------------------------------------------------------------
* div_release_short.sp: first count at the lowest and highest N
* ----------------------------------------------------------------------------
* A divider cleared to the wrong count is wrong at every phase, so one phase is
* run at each N. In clear, N = 16 sets all three count bits and N = 8 loads with
* mod2 low. The full phase sweep is div_release.

.control
set moduli = ( 8 16 )
set phases = ( 0 )
.endc
.include benches/div_first_count.spice

.end
