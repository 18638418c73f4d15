* Whole device against four units of W/4
.lib {library} {corner}
.temp {temperature}

{circuits}

.control
set num_threads=1
set rndseed=1
op
{prints}
.endc

.end
