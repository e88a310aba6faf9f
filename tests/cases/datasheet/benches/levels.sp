* levels.sp: input device levels
.INCLUDE "benches/levels.inc"
Xdi in out vbdi 0 tally_di
.end
