* OUTLIM on its board

.include board.inc

* reference and bias
vref vref_source 0 {vref}
rref vref_source VREF 10k
ibias VSTORE IBIAS {ibias}
