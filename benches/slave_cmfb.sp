Common-mode loops of the slave nodes with three cells, broken in place

.include ../circuits/gm_cell.sp
.include ../circuits/gm_cmfb.sp
.include ../circuits/cap_bank.sp
.include ../circuits/code_buffer.sp
.include ../circuits/tune_bias.sp
.include ../circuits/integrator.sp
.include ../circuits/biquad.sp
.include ../circuits/slave.sp

* integrator_break and slave_break, written by the bench from the two circuits above
.include breaks.sp

.param vtune_low=0.25 vtune_high=0.95 steps=6
.csparam low={vtune_low}
.csparam high={vtune_high}
.csparam steps={steps}

* Bias lines, code buffers and wire loads as in lpf_top
.subckt bias_lines IREF VTUNE CODE0 CODE1 CODE2 CODE3 IBIAS VPC VNC VCM B0 B1 B2 B3 VDD VSS
XBIAS IREF VTUNE IBIAS VPC VNC NREF VCM VMID VDD VSS tune_bias
XD0 CODE0 B0 VDD VSS code_buffer
XD1 CODE1 B1 VDD VSS code_buffer
XD2 CODE2 B2 VDD VSS code_buffer
XD3 CODE3 B3 VDD VSS code_buffer
XW1 IBIAS VSS cparasitic c=200f
XW2 VPC VSS cparasitic c=200f
XW3 VNC VSS cparasitic c=200f
XW4 VCM VSS cparasitic c=200f
XW5 NREF VSS cparasitic c=50f
XW6 VTUNE VSS cparasitic c=50f
XW7 B0 VSS cparasitic c=60f
XW8 B1 VSS cparasitic c=60f
XW9 B2 VSS cparasitic c=60f
XW10 B3 VSS cparasitic c=60f
.ends bias_lines

* Slave with the loop of node S1 broken, on its own bias
.subckt harness_s1 CODE0 CODE1 CODE2 CODE3 TUNE TEST OUTP OUTN VDD VSS
IREF VDD IREF 10u
RTUNE TUNE VTUNE 10k
XBIAS IREF VTUNE CODE0 CODE1 CODE2 CODE3 IBIAS VPC VNC VCM B0 B1 B2 B3 VDD VSS bias_lines
RINP VCM INP 1k
RINN VCM INN 1k
XS INP INN S1P S1N B0 B1 B2 B3 CMC1 IBIAS VPC VNC VCM VDD VSS TEST integrator_break
XSLAVE S1P S1N CMC1 OUTP OUTN B0 B1 B2 B3 IBIAS VPC VNC VCM VDD VSS slave
.ends harness_s1

* Slave with the loop of node S3 broken, on its own bias
.subckt harness_s3 CODE0 CODE1 CODE2 CODE3 TUNE TEST OUTP OUTN VDD VSS
IREF VDD IREF 10u
RTUNE TUNE VTUNE 10k
XBIAS IREF VTUNE CODE0 CODE1 CODE2 CODE3 IBIAS VPC VNC VCM B0 B1 B2 B3 VDD VSS bias_lines
RINP VCM INP 1k
RINN VCM INN 1k
XS INP INN S1P S1N B0 B1 B2 B3 CMC1 IBIAS VPC VNC VCM VDD VSS integrator
XSLAVE S1P S1N CMC1 OUTP OUTN B0 B1 B2 B3 IBIAS VPC VNC VCM VDD VSS TEST slave_break
.ends harness_s3

* Supply, tuning voltage, codes and the test source
VDD vdd 0 {vdd}
VTUNE tune 0 {vtune_low}
VLOW code_low 0 0
VHIGH code_high 0 {vdd}
VT test 0 dc 0 ac 1

* Node S1 at codes 0 and 15, without and with the ADC buffer gates
XS1_CODE0 code_low code_low code_low code_low tune test s1_code0_p s1_code0_n vdd 0 harness_s1
XS1_CODE0_LOADED code_low code_low code_low code_low tune test s1_code0_loaded_p s1_code0_loaded_n vdd 0 harness_s1
XS1_CODE15 code_high code_high code_high code_high tune test s1_code15_p s1_code15_n vdd 0 harness_s1
XS1_CODE15_LOADED code_high code_high code_high code_high tune test s1_code15_loaded_p s1_code15_loaded_n vdd 0 harness_s1
XL1 s1_code0_loaded_p 0 cap_cmim w=18.26u l=18.26u ; 0.5 pF
XL2 s1_code0_loaded_n 0 cap_cmim w=18.26u l=18.26u
XL3 s1_code15_loaded_p 0 cap_cmim w=18.26u l=18.26u
XL4 s1_code15_loaded_n 0 cap_cmim w=18.26u l=18.26u

* Node S3 at codes 0 and 15, without and with the ADC buffer gates
XS3_CODE0 code_low code_low code_low code_low tune test s3_code0_p s3_code0_n vdd 0 harness_s3
XS3_CODE0_LOADED code_low code_low code_low code_low tune test s3_code0_loaded_p s3_code0_loaded_n vdd 0 harness_s3
XS3_CODE15 code_high code_high code_high code_high tune test s3_code15_p s3_code15_n vdd 0 harness_s3
XS3_CODE15_LOADED code_high code_high code_high code_high tune test s3_code15_loaded_p s3_code15_loaded_n vdd 0 harness_s3
XL5 s3_code0_loaded_p 0 cap_cmim w=18.26u l=18.26u
XL6 s3_code0_loaded_n 0 cap_cmim w=18.26u l=18.26u
XL7 s3_code15_loaded_p 0 cap_cmim w=18.26u l=18.26u
XL8 s3_code15_loaded_n 0 cap_cmim w=18.26u l=18.26u

.option keepopinfo

.control
set num_threads=1
set filetype=ascii

* Step VTUNE up from the window's low threshold, each operating point starting from the last.
* Write the operating point that the AC analysis solved itself, which keepopinfo keeps as the plot before it.
let points = steps + 1
set index = 0
repeat $&points
  let value = $&low + ($&high - $&low) * $index / $&steps
  alter vtune dc = $&value
  ac dec 40 1k 1g
  echo "progress: AC analysis $index at VTUNE $&value V"
  setplot previous
  write op$index
  setplot next

  * Return ratio of each broken loop
  let s1_code0 = -(v(xs1_code0.s1p) + v(xs1_code0.s1n)) / 2 / v(test)
  let s1_code0_loaded = -(v(xs1_code0_loaded.s1p) + v(xs1_code0_loaded.s1n)) / 2 / v(test)
  let s1_code15 = -(v(xs1_code15.s1p) + v(xs1_code15.s1n)) / 2 / v(test)
  let s1_code15_loaded = -(v(xs1_code15_loaded.s1p) + v(xs1_code15_loaded.s1n)) / 2 / v(test)
  let s3_code0 = -(v(xs3_code0.xslave.s3p) + v(xs3_code0.xslave.s3n)) / 2 / v(test)
  let s3_code0_loaded = -(v(xs3_code0_loaded.xslave.s3p) + v(xs3_code0_loaded.xslave.s3n)) / 2 / v(test)
  let s3_code15 = -(v(xs3_code15.xslave.s3p) + v(xs3_code15.xslave.s3n)) / 2 / v(test)
  let s3_code15_loaded = -(v(xs3_code15_loaded.xslave.s3p) + v(xs3_code15_loaded.xslave.s3n)) / 2 / v(test)
  wrdata loop$index real(s1_code0) imag(s1_code0) real(s1_code0_loaded) imag(s1_code0_loaded) real(s1_code15) imag(s1_code15) real(s1_code15_loaded) imag(s1_code15_loaded) real(s3_code0) imag(s3_code0) real(s3_code0_loaded) imag(s3_code0_loaded) real(s3_code15) imag(s3_code15) real(s3_code15_loaded) imag(s3_code15_loaded)

  let next = $index + 1
  set index = "$&next"
end
.endc
.end
