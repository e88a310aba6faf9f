* levels.inc: blocks of the levels bench
.include cells/tally_di.spice
