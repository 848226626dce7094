amplifier offset and duty
vdd vdd 0 1.8
xamp in out
+ vdd 0 amp
rload out 0 10k
.end
