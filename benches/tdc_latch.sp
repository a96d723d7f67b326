tdc comparator offset, tap waveforms replayed into one comparator at a set skew
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{body}

.control
tran 0.5p {tstop} 0 1p
let tend = time[length(time)-1]
print tend
{prints}
.endc
