* ==========================================================================
* trim_code.sp : trim register outputs held at the reset code
* ==========================================================================
* The code is static through a frame, so the register's outputs are
* sources at 1.2 V levels behind 1 kOhm. Code 16 is the untrimmed channel.
Vcode0 code0_s 0  0
Vcode1 code1_s 0  0
Vcode2 code2_s 0  0
Vcode3 code3_s 0  0
Vcode4 code4_s 0  {vdd_logic}
Rcode0 code0_s code0  1k
Rcode1 code1_s code1  1k
Rcode2 code2_s code2  1k
Rcode3 code3_s code3  1k
Rcode4 code4_s code4  1k
