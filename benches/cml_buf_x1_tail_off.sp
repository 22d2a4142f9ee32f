* cml_buf_x1_tail_off.sp: tail node of an unbiased cml_buf_x1 at its operating point
* ----------------------------------------------------------------------------
* benches/cml_buf_x1_tail_off.sp
* Second simulation for the bias-off cross-check
* ----------------------------------------------------------------------------
*
* Run by felane/characterise/cross.py on the committed schematic, whose
* header.sp holds the corner, the temperature, vdd and the cell. An
* unbiased driver with static L1 inputs from a replica npn13G2 feeds an
* unbiased buffer, whose tail node sets its slices' drain and gate-drain
* voltage.

.include header.sp

vcc   VCC 0 {vdd}
vbn   VBN 0 0
irep  rep 0 1m
xrep  VCC VCC rep 0 npn13G2 Nx=1 le=0.9u we=0.07u

bi    I   0 V = v(rep) + 0.05
bin   I_N 0 V = v(rep) - 0.20
xdrv  I I_N A A_N VBN VCC 0 cml_buf_x1
xdut  A A_N Y Y_N VBN VCC 0 cml_buf_x1

.control
op
let tail = v(xdut.tail)
echo "tail_off_v = $&tail"
.endc
.end
