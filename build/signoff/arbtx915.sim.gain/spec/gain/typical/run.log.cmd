cd /work/main/build/signoff/arbtx915.sim.gain/spec/gain/typical && stdbuf -oL ngspice -b /work/main/build/signoff/arbtx915.sim.gain/spec/gain/typical/run.sp
