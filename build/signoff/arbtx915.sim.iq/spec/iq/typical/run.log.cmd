cd /work/main/build/signoff/arbtx915.sim.iq/spec/iq/typical && stdbuf -oL ngspice -b /work/main/build/signoff/arbtx915.sim.iq/spec/iq/typical/run.sp
