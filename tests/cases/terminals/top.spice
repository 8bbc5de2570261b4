* small receiver for the terminal search
.subckt top vdd vss in ret out
xshunt vdd vss in ret shunt
xbuffer vdd vss in out buffer
rload out vss 1k
.ends
