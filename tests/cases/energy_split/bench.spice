tiny energy bench
.include top.spice
Vvdd VDD 0 1.2
Xdut CLK Q VDD 0 sram16x16
.control
save v(vdd)
tran 1n 10n
wrdata tiny.txt v(vdd)
.endc
.end
