cd /work/main/build/signoff/twilight_tally.sim.levels/spec/levels/fast && stdbuf -oL ngspice -b /work/main/build/signoff/twilight_tally.sim.levels/spec/levels/fast/run.sp
