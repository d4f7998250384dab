cd /work/main/build/signoff/arbtx915.sim.fn/spec/fn/typical && stdbuf -oL ngspice -b /work/main/build/signoff/arbtx915.sim.fn/spec/fn/typical/run.sp
