* one thread per ngspice run
set num_threads=1
