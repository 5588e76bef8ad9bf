reduced frame testbench
* the frame bench's source lines that the model bench reads
.include $ROOT/cells/channel.spice
Vdd   vdd        0  {vdd}
Vin   det  dm  0
Idet  dm   0   250n
Rsh   dm   0   20Meg
Cline out  0   4p  ; column line
.end
