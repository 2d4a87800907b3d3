bias test
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xb iref nb vcg vcs vpair vdd 0 bias
.control
op
print v(iref)
.endc
.end
