deck without the macro
Vvdd VDD 0 1.2
R1 VDD 0 1k
.control
save v(vdd)
tran 1n 10n
wrdata tiny.txt v(vdd)
.endc
.end
