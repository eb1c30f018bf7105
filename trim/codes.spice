* Production trim table
* Provisional: code 1 at every corner. The trim procedure does not exist yet,
* so no code below comes from a march read, and signoff/pending says so.

* code of each corner, by corner_index (tt ss ff sf fs)
.param trim_code_tt=1 trim_code_ss=1 trim_code_ff=1 trim_code_sf=1 trim_code_fs=1

* select this corner's code
.param trim_code={(corner_index==0)*trim_code_tt + (corner_index==1)*trim_code_ss
+ + (corner_index==2)*trim_code_ff + (corner_index==3)*trim_code_sf
+ + (corner_index==4)*trim_code_fs}

* split the code into pin levels
.param trim_bit0={trim_code - 2*floor(trim_code/2)}
.param trim_bit1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_bit2={floor(trim_code/4) - 2*floor(trim_code/8)}
