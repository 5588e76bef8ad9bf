model noise testbench
* ==========================================================================
* noise.sp : mirrored current and follower noise densities
* ==========================================================================
.include @HEADER@
.include @NETLIST@
.temp @NOISE_TEMP@

* supplies and controls, integrate state at 3.3 V levels
Vdd    vdd    0  {vdd}
Vpdh   pdh    0  0
Vpdhb  pdhb   0  {vdd}
Vpreh  preh   0  0
Vprehb prehb  0  {vdd}
Vselh  selh   0  {vdd}
Vrsth  rsth   0  0

Xbias  vdd 0 pdh pdhb ibias vcasp gnrep gprep bias_ref
Xclamp vdd 0 det gn gp gnrep gprep pdh pdhb preh prehb pd_clamp
* trim lines tied to the reset code 16, bits then complements
Xcore  vdd 0 det cap capb gn gp vcasp selh rsth pdhb 0 0 0 0 vdd vdd vdd vdd vdd 0 q cmi_core
Cwire  cap 0 @CAP_WIRE@

* cap held by a noiseless source, its current read at 1 V per uA
Vcap   cap  0  @NOISE_LEVEL@
Vcapb  capb 0  0
Hprobe nz   0  vcap 1e6

* detector model, its own noise left out
Idet   det  0  dc @NOISE_CURRENT@ ac 1
Rsh    det  0  20Meg noisy=0
Cdet   det  0  100f

* gn hold for the operating point, open until altered; the inductor leaves
* the loop closed for noise
Lhold  gn   gnl    1e12
Rhold  gnl  gnhold 1e15
Vhold  gnhold 0 0

* follower on the same reference, gate held by a noiseless source
Xbuf   vdd 0 gate out ibias pdh col_buffer
Vgate  gate 0  dc @NOISE_LEVEL@ ac 1
Cline  out  0  @LINE_LOAD@

.nodeset v(xbias.vn)=0.5 v(ibias)={vdd-0.9} v(xbias.kick)={vdd} v(vcasp)={vdd-0.95} v(gp)={vdd-0.5} v(det)=0

.options reltol=1e-5 abstol=1e-15 itl1=1000
.control
set wr_vecnames
set wr_singlescale
* closed loop swept down to the noise current, then held there
dc idet @NOISE_SWEEP@
let last = length(v(gn)) - 1
let gn_last = v(gn)[last]
set gn_text = $&gn_last
destroy $curplot
alter vhold dc = $gn_text
alter rhold = 1
op
let iph = @NOISE_CURRENT@
let temp_c = @NOISE_TEMP@
let hold = i(vhold)
wrdata noise_op.dat i(vcap) v(det) v(out) hold iph temp_c
destroy $curplot

* Each noise analysis adds a spectrum plot and a total plot, so the second
* spectrum is noise3.
noise v(nz) idet dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot noise1
wrdata noise_mirror.dat onoise_spectrum

noise v(out) vgate dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot noise3
wrdata noise_buffer.dat onoise_spectrum
.endc
.end
