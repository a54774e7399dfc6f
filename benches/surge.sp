OUTLIM 10 mA surge from a 2.5 V rail

.param surge_current=10m
.include surge.inc

.end
