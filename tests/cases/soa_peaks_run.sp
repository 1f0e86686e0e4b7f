* Hand-made run of a stage for scripts/soa_peaks.py
.include cells.spice
.param SWSOA = 1
vdd vdd 0 1.2
* an input buffer outside the stage, far over the limit, which the peaks leave out
xbuf in src vdd 0 inv_cell
xdut vdd 0 in out stage
.control
tran 1n 5n
.endc
.end
