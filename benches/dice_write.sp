DICE latch written through D from _1 drivers, GATE high
* Each aster_latch_dice_1 copy is transparent (GATE at VDD) with 2 fF on Q,
* and its D is driven by a _1 cell: sg13g2_buf_1, sg13g2_inv_1 or the Q of a
* transparent aster_latch_st_1, as in block/muller_pipeline.v. The driver's
* own input steps in 50 ps. One copy of each starts at 0 and is written 1
* then 0, the other starts at 1 and is written 0 then 1. Q must follow D as
* the Verilog model says: within 10% of the new rail 2.5 ns after each step.
* Each driver prints the number of writes that Q did not follow, of four.

Vsupply vdd 0 {vdd}
Vgate gate 0 {vdd}
* driver inputs: rise at 1 ns and fall at 4 ns, or the reverse
Vup up 0 PWL(0 0 1n 0 1.05n {vdd} 4n {vdd} 4.05n 0)
Vdown down 0 PWL(0 {vdd} 1n {vdd} 1.05n 0 4n 0 4.05n {vdd})

* sg13g2_buf_1 on D
Xbuf_up d_buf_up up vdd 0 sg13g2_buf_1
Xbuf_down d_buf_down down vdd 0 sg13g2_buf_1
Xdice_buf_up d_buf_up gate q_buf_up vdd 0 aster_latch_dice_1
Xdice_buf_down d_buf_down gate q_buf_down vdd 0 aster_latch_dice_1
Cbuf_up q_buf_up 0 2f
Cbuf_down q_buf_down 0 2f

* sg13g2_inv_1 on D, after a second sg13g2_inv_1 so that D follows the input
Xinv_up_first up_b up vdd 0 sg13g2_inv_1
Xinv_up d_inv_up up_b vdd 0 sg13g2_inv_1
Xinv_down_first down_b down vdd 0 sg13g2_inv_1
Xinv_down d_inv_down down_b vdd 0 sg13g2_inv_1
Xdice_inv_up d_inv_up gate q_inv_up vdd 0 aster_latch_dice_1
Xdice_inv_down d_inv_down gate q_inv_down vdd 0 aster_latch_dice_1
Cinv_up q_inv_up 0 2f
Cinv_down q_inv_down 0 2f

* a transparent aster_latch_st_1 on D
Xst_up up gate d_st_up vdd 0 aster_latch_st_1
Xst_down down gate d_st_down vdd 0 aster_latch_st_1
Xdice_st_up d_st_up gate q_st_up vdd 0 aster_latch_dice_1
Xdice_st_down d_st_down gate q_st_down vdd 0 aster_latch_dice_1
Cst_up q_st_up 0 2f
Cst_down q_st_down 0 2f

.control
tran 5p 7n
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
foreach driver buf inv st
  meas tran {$driver}_up_written_1 find v(q_{$driver}_up) at=3.5n
  meas tran {$driver}_up_written_0 find v(q_{$driver}_up) at=6.5n
  meas tran {$driver}_down_written_0 find v(q_{$driver}_down) at=3.5n
  meas tran {$driver}_down_written_1 find v(q_{$driver}_down) at=6.5n
  let wrong = ({$driver}_up_written_1 lt high) + ({$driver}_up_written_0 gt low)
  let wrong = wrong + ({$driver}_down_written_0 gt low) + ({$driver}_down_written_1 lt high)
  echo "dice_write_wrong_$driver = $&wrong"
end
.endc
.end
