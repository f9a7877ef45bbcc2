sequencer supply switch with the cells' load, its rise, droop, reset release and power-down current

.include spice/emmloop.spice
.include spice/emmloop_cells.spice
.include build/sequencer/sequencer_cells.spice

.param t_wake = 1u
.csparam vlow = {vdd_digital}

Vdigital vdd_digital 0 {vdd_digital}

* pd pin through the macro's pin buffer, loaded as in the macro
Vpd pd_src 0 pwl(0 {vdd_digital} {t_wake} {vdd_digital} {t_wake + 2n} 0)
Rpd pd_src pd 50
Xbuf pd_b pd vdd_digital 0 sg13g2_buf_1
Cfanout pd_b 0 30f

* clock pin, 10 MHz with 2 ns edges, held high in power-down as in the macro
* A rising edge starts 3 ns after pd's, as the switched supply passes the
* reset's threshold, so that the first flop of the reset's synchroniser may
* take it at once and the second one period later.
Vclk clk_src 0 pulse(0 {vdd_digital} 3n 2n 2n 48n 100n)
Rclk clk_src clk 50
Xgate_clk clk_seq pd_b clk vdd_digital 0 sg13g2_or2_1

* the macro's switched supply and reset
Xswitch vdd_digital pd_b vdd_seq 0 sequencer_switch
Xreset vdd_digital pd_b vdd_seq clk_seq pd_seq 0 sequencer_reset
Cwire vdd_seq 0 100f
Cwire_reset pd_seq 0 20f

* the load on the switched supply (design review R21): the synthesized
* sequencer, clocked through its wake-up with bias_ok high, and the macro's
* output buffers into the always-on gates
Vcal cal_en 0 {vdd_digital}
Vgain1 gain1 0 {vdd_digital}
Vgain0 gain0 0 0
Vbias_ok bias_ok 0 {vdd_digital}
Xseq clk_seq pd_seq cal_en gain0 gain1 bias_ok pre_q samp_q osten_q cfsh_q cfon_q ready_q
+ g0_q g1_q vdd_seq 0 sequencer_kit
Xbuf_pre pre_seq pre_q vdd_seq 0 sg13g2_buf_1
Xbuf_samp samp_seq samp_q vdd_seq 0 sg13g2_buf_1
Xbuf_osten osten_seq osten_q vdd_seq 0 sg13g2_buf_1
Xbuf_cfsh cfsh_seq cfsh_q vdd_seq 0 sg13g2_buf_1
Xbuf_cfon cfon_seq cfon_q vdd_seq 0 sg13g2_buf_1
Xbuf_g1q g1_seq g1_q vdd_seq 0 sg13g2_buf_1
Xbuf_g0q g0_seq g0_q vdd_seq 0 sg13g2_buf_1
Xbuf_ready ready_seq ready_q vdd_seq 0 sg13g2_buf_2
Xisolate_pre pre pd_seq pre_seq vdd_digital 0 sg13g2_nor2b_1
Xisolate_samp samp pd_seq samp_seq vdd_digital 0 sg13g2_nor2b_1
Xisolate_osten osten pd_seq osten_seq vdd_digital 0 sg13g2_nor2b_1
Xisolate_cfsh cfsh pd_seq cfsh_seq vdd_digital 0 sg13g2_or2_1
Xisolate_cfon cfon pd_seq cfon_seq vdd_digital 0 sg13g2_nor2b_1
Xisolate_g1 g1 pd_seq g1_seq vdd_digital 0 sg13g2_nor2b_1
Xisolate_g0 g0 pd_seq g0_seq vdd_digital 0 sg13g2_nor2b_1
Xisolate_ready ready pd_seq ready_seq vdd_digital 0 sg13g2_nor2b_2

* Breakpoints only, driving nothing: 0.25 ns apart through the first 6 ns
* after pd's edge and each clock edge from 150 ns before the wake-up. The kit's
* transistor model turns every node NaN when a long time step lands on the
* cells while they switch; between the edges the step may grow to 2 ns.
Vbreak break 0 pwl(0 0 853n 0 853.25n 1 853.5n 0 853.75n 1 854n 0 854.25n 1 854.5n 0 854.75n 1
+ 855n 0 855.25n 1 855.5n 0 855.75n 1 856n 0 856.25n 1 856.5n 0 856.75n 1 857n 0 857.25n 1 857.5n 0
+ 857.75n 1 858n 0 858.25n 1 858.5n 0 858.75n 1 859n 0 903n 1 903.25n 0 903.5n 1 903.75n 0 904n 1
+ 904.25n 0 904.5n 1 904.75n 0 905n 1 905.25n 0 905.5n 1 905.75n 0 906n 1 906.25n 0 906.5n 1
+ 906.75n 0 907n 1 907.25n 0 907.5n 1 907.75n 0 908n 1 908.25n 0 908.5n 1 908.75n 0 909n 1 953n 0
+ 953.25n 1 953.5n 0 953.75n 1 954n 0 954.25n 1 954.5n 0 954.75n 1 955n 0 955.25n 1 955.5n 0
+ 955.75n 1 956n 0 956.25n 1 956.5n 0 956.75n 1 957n 0 957.25n 1 957.5n 0 957.75n 1 958n 0 958.25n 1
+ 958.5n 0 958.75n 1 959n 0 1000n 1 1000.25n 0 1000.5n 1 1000.75n 0 1001n 1 1001.25n 0 1001.5n 1
+ 1001.75n 0 1002n 1 1002.25n 0 1002.5n 1 1002.75n 0 1003n 1 1003.25n 0 1003.5n 1 1003.75n 0 1004n 1
+ 1004.25n 0 1004.5n 1 1004.75n 0 1005n 1 1005.25n 0 1005.5n 1 1005.75n 0 1006n 1 1006.25n 0
+ 1006.5n 1 1006.75n 0 1007n 1 1007.25n 0 1007.5n 1 1007.75n 0 1008n 1 1008.25n 0 1008.5n 1
+ 1008.75n 0 1009n 1 1053n 0 1053.25n 1 1053.5n 0 1053.75n 1 1054n 0 1054.25n 1 1054.5n 0 1054.75n 1
+ 1055n 0 1055.25n 1 1055.5n 0 1055.75n 1 1056n 0 1056.25n 1 1056.5n 0 1056.75n 1 1057n 0 1057.25n 1
+ 1057.5n 0 1057.75n 1 1058n 0 1058.25n 1 1058.5n 0 1058.75n 1 1059n 0 1103n 1 1103.25n 0 1103.5n 1
+ 1103.75n 0 1104n 1 1104.25n 0 1104.5n 1 1104.75n 0 1105n 1 1105.25n 0 1105.5n 1 1105.75n 0 1106n 1
+ 1106.25n 0 1106.5n 1 1106.75n 0 1107n 1 1107.25n 0 1107.5n 1 1107.75n 0 1108n 1 1108.25n 0
+ 1108.5n 1 1108.75n 0 1109n 1 1153n 0 1153.25n 1 1153.5n 0 1153.75n 1 1154n 0 1154.25n 1 1154.5n 0
+ 1154.75n 1 1155n 0 1155.25n 1 1155.5n 0 1155.75n 1 1156n 0 1156.25n 1 1156.5n 0 1156.75n 1 1157n 0
+ 1157.25n 1 1157.5n 0 1157.75n 1 1158n 0 1158.25n 1 1158.5n 0 1158.75n 1 1159n 0 1203n 1 1203.25n 0
+ 1203.5n 1 1203.75n 0 1204n 1 1204.25n 0 1204.5n 1 1204.75n 0 1205n 1 1205.25n 0 1205.5n 1
+ 1205.75n 0 1206n 1 1206.25n 0 1206.5n 1 1206.75n 0 1207n 1 1207.25n 0 1207.5n 1 1207.75n 0 1208n 1
+ 1208.25n 0 1208.5n 1 1208.75n 0 1209n 1 1253n 0 1253.25n 1 1253.5n 0 1253.75n 1 1254n 0 1254.25n 1
+ 1254.5n 0 1254.75n 1 1255n 0 1255.25n 1 1255.5n 0 1255.75n 1 1256n 0 1256.25n 1 1256.5n 0
+ 1256.75n 1 1257n 0 1257.25n 1 1257.5n 0 1257.75n 1 1258n 0 1258.25n 1 1258.5n 0 1258.75n 1 1259n 0
+ 1303n 1 1303.25n 0 1303.5n 1 1303.75n 0 1304n 1 1304.25n 0 1304.5n 1 1304.75n 0 1305n 1 1305.25n 0
+ 1305.5n 1 1305.75n 0 1306n 1 1306.25n 0 1306.5n 1 1306.75n 0 1307n 1 1307.25n 0 1307.5n 1
+ 1307.75n 0 1308n 1 1308.25n 0 1308.5n 1 1308.75n 0 1309n 1 1353n 0 1353.25n 1 1353.5n 0 1353.75n 1
+ 1354n 0 1354.25n 1 1354.5n 0 1354.75n 1 1355n 0 1355.25n 1 1355.5n 0 1355.75n 1 1356n 0 1356.25n 1
+ 1356.5n 0 1356.75n 1 1357n 0 1357.25n 1 1357.5n 0 1357.75n 1 1358n 0 1358.25n 1 1358.5n 0
+ 1358.75n 1 1359n 0 1403n 1 1403.25n 0 1403.5n 1 1403.75n 0 1404n 1 1404.25n 0 1404.5n 1 1404.75n 0
+ 1405n 1 1405.25n 0 1405.5n 1 1405.75n 0 1406n 1 1406.25n 0 1406.5n 1 1406.75n 0 1407n 1 1407.25n 0
+ 1407.5n 1 1407.75n 0 1408n 1 1408.25n 0 1408.5n 1 1408.75n 0 1409n 1 1453n 0 1453.25n 1 1453.5n 0
+ 1453.75n 1 1454n 0 1454.25n 1 1454.5n 0 1454.75n 1 1455n 0 1455.25n 1 1455.5n 0 1455.75n 1 1456n 0
+ 1456.25n 1 1456.5n 0 1456.75n 1 1457n 0 1457.25n 1 1457.5n 0 1457.75n 1 1458n 0 1458.25n 1
+ 1458.5n 0 1458.75n 1 1459n 0 1503n 1 1503.25n 0 1503.5n 1 1503.75n 0 1504n 1 1504.25n 0 1504.5n 1
+ 1504.75n 0 1505n 1 1505.25n 0 1505.5n 1 1505.75n 0 1506n 1 1506.25n 0 1506.5n 1 1506.75n 0 1507n 1
+ 1507.25n 0 1507.5n 1 1507.75n 0 1508n 1 1508.25n 0 1508.5n 1 1508.75n 0 1509n 1 1553n 0 1553.25n 1
+ 1553.5n 0 1553.75n 1 1554n 0 1554.25n 1 1554.5n 0 1554.75n 1 1555n 0 1555.25n 1 1555.5n 0
+ 1555.75n 1 1556n 0 1556.25n 1 1556.5n 0 1556.75n 1 1557n 0 1557.25n 1 1557.5n 0 1557.75n 1 1558n 0
+ 1558.25n 1 1558.5n 0 1558.75n 1 1559n 0 1603n 1 1603.25n 0 1603.5n 1 1603.75n 0 1604n 1 1604.25n 0
+ 1604.5n 1 1604.75n 0 1605n 1 1605.25n 0 1605.5n 1 1605.75n 0 1606n 1 1606.25n 0 1606.5n 1
+ 1606.75n 0 1607n 1 1607.25n 0 1607.5n 1 1607.75n 0 1608n 1 1608.25n 0 1608.5n 1 1608.75n 0 1609n 1
+ 1653n 0 1653.25n 1 1653.5n 0 1653.75n 1 1654n 0 1654.25n 1 1654.5n 0 1654.75n 1 1655n 0 1655.25n 1
+ 1655.5n 0 1655.75n 1 1656n 0 1656.25n 1 1656.5n 0 1656.75n 1 1657n 0 1657.25n 1 1657.5n 0
+ 1657.75n 1 1658n 0 1658.25n 1 1658.5n 0 1658.75n 1 1659n 0 1703n 1 1703.25n 0 1703.5n 1 1703.75n 0
+ 1704n 1 1704.25n 0 1704.5n 1 1704.75n 0 1705n 1 1705.25n 0 1705.5n 1 1705.75n 0 1706n 1 1706.25n 0
+ 1706.5n 1 1706.75n 0 1707n 1 1707.25n 0 1707.5n 1 1707.75n 0 1708n 1 1708.25n 0 1708.5n 1
+ 1708.75n 0 1709n 1)
Rbreak break 0 1k

* KLU: the default sparse solver takes most of the run's time on the cells
.option method=gear klu
.control
save v(pd_b) v(vdd_seq) v(pd_seq) v(pre) i(vdigital)
tran 0.05n 1.75u 0 2n

* power-down: rail clamped, current from vdd_digital over four clock periods
meas tran rail_pd max v(vdd_seq) from=0.503u to=0.903u
meas tran i_pd avg i(vdigital) from=0.503u to=0.903u

* wake-up: rise to 90%, and the rail when the reset ends
let half = vlow / 2
let threshold = 0.9 * vlow
meas tran t_pd when v(pd_b)=$&half fall=1
meas tran t_rail when v(vdd_seq)=$&threshold rise=1
meas tran t_release when v(pd_seq)=$&half fall=1
meas tran rail_release find v(vdd_seq) at=t_release

* clock edges once the sequencer runs: lowest point of the rail, and BIAS
* reached (the sequencer's own clock starts at the edge after the reset ends)
meas tran rail_min min v(vdd_seq) from=$&t_release to=1.75u
meas tran t_bias when v(pre)=$&half rise=1

let rise_ns = (t_rail - t_pd) * 1e9
let release_ns = (t_release - t_pd) * 1e9
let release_fraction = rail_release / vlow
let bias_ns = (t_bias - t_pd) * 1e9
let droop_mv = (vlow - rail_min) * 1e3
let rail_pd_mv = rail_pd * 1e3
let pd_na = -i_pd * 1e9
echo "rise_ns = $&rise_ns"
echo "release_ns = $&release_ns"
echo "release_fraction = $&release_fraction"
echo "bias_ns = $&bias_ns"
echo "droop_mv = $&droop_mv"
echo "rail_pd_mv = $&rail_pd_mv"
echo "pd_na = $&pd_na"
.endc
.end
