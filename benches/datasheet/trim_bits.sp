* ==========================================================================
* trim_bits.sp : trim code node to five register bit levels
* ==========================================================================
* The half step keeps floor() clear of a code node that the solver leaves a
* hair below a whole code.
.subckt trim_bits code b0 b1 b2 b3 b4 high=1.2
Bb0  b0  0  v = {high} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bb1  b1  0  v = {high} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bb2  b2  0  v = {high} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bb3  b3  0  v = {high} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bb4  b4  0  v = {high} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
.ends trim_bits
