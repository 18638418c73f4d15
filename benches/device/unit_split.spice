* Whole device against four units of W/4
.lib {library} {section}
.temp {temperature}

{circuits}

.control
op
{prints}
echo "{end_marker}"
.endc

.end
