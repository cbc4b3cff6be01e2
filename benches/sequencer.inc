* ----------------------------------------------------------------------------
* sequencer.inc  sequencer through d_cosim with its output buffers
* ----------------------------------------------------------------------------
* Needs node vddd and the stimulus file's aseq_in bridge. Gives rst_n,
* shutter, sink_en, col_en and sample from kit cells on VDDD. Shutter and sink
* enable leave the wrapper inverted.

* frame settings, reset and start come from the stimulus file
vlogic_low  logic_low  0 0
vlogic_high logic_high 0 {vddd}
.model seq_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}

* 40 MHz clock
* The clock reaches only the logic, so it is made digital. An analog clock
* source adds a breakpoint at every edge and slows the run by about 40 %.
vclock_control clock_control 0 0
aclock clock_control d_clk clock_40m
.model clock_40m d_osc cntl_array=[-1 1] freq_array=[40e6 40e6] rise_delay=0.5n fall_delay=0.5n

* d_cosim lists vector bits from the most significant one
aseq [d_cds d_n2 d_n1 d_n0 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_start d_rst_n d_clk]
+    [d_reset_read d_busy d_slot2 d_slot1 d_slot0 d_sample d_col_en d_sink_en_n d_shutter_n d_pix_rst_n] seq_core
.model seq_core d_cosim simulation="$ROOT/build/cosim/sequencer_cosim.so"

aseq_out [d_pix_rst_n d_shutter_n d_sink_en_n d_col_en d_sample]
+        [q_rst_n q_shutter_n q_sink_en_n q_col_en q_sample] seq_out
* Edges of 0.2 ns stopped fast_hot with a timestep too small at the first
* reset release, so the bridges ramp in 1 ns and the kit cells set the edges.
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* output buffers, the logic's own drive
xbuf_rst     rst_n   q_rst_n   vddd 0 sg13g2_buf_2
xinv_shutter shutter q_shutter_n vddd 0 sg13g2_inv_2
xinv_sink    sink_en q_sink_en_n vddd 0 sg13g2_inv_2
xbuf_col     col_en  q_col_en  vddd 0 sg13g2_buf_2
xbuf_sample  sample  q_sample  vddd 0 sg13g2_buf_2
