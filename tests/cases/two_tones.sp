two tones for the wrdata reader
* run with ngspice -b two_tones.sp from tests/cases to remake two_tones.txt
va a 0 sin(0.1 0.5 1g 0 0 30)
vb b 0 sin(0 0.2 900meg)
vc c 0 sin(0 0.05 100meg)
rb b bc 1
rc c bc 1
.control
set wr_vecnames
tran 10p 10n 0 10p
wrdata two_tones.txt v(a) v(bc)
.endc
.end
