reduced frame testbench without a column line
Idet  dm   0   250n
.end
