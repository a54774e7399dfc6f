* Top cell stand-in with two blocks on one pin

.include blocks.spice
