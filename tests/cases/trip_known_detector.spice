* Stand-in detector with a known trip, for the trip search test
* The project's latch decides; VOUT is a steep function of the rail that
* crosses CMP (VDD/2) exactly at the known trip of the selected range.
.param known_1v10=1.1234 known_1v20=1.2345
.subckt detector vdd vss en eval rsel flag
xcompare vdd vss rsel vout stand_in_compare
xlatch vdd vss eval vout flag latch
.ends
.subckt stand_in_compare vdd vss rsel vout
bcmp cmp vss v = v(vdd) / 2
bout vout vss v = v(vdd) / (1 + exp((v(vdd) - (v(rsel) > v(vdd) / 2 ? {known_1v20} : {known_1v10})) / 0.001))
.ends
