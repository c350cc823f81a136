.subckt cosira_coil a b l=10n

* lumped coil, q of 10 at 900 MHz
lcoil a mid {l}
rloss mid b {2*3.14159265*900e6*l/10}

.ends cosira_coil
