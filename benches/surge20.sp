OUTLIM 20 mA surge from a 2.5 V rail

.param surge_current=20m
.include surge.inc

.end
