study_wake_shared_rail
* ============================================================================
* study_wake_shared_rail.sp   header wake on separate and joined rails
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.include study_header_model.sp

.temp  25
.param vdd      = 1.2
.param c_node   = 1p
.param r_leak   = 10k
.param r_rail   = 2
.param r_pkg    = 0.5
.param l_pkg    = 1n

* ============================================================================
* Header banks
* ============================================================================

* ---------------------------------------------------------------- chain
.subckt chain_hdr_1 wake s1 s2 s3 s4 s5 s6 s7 s8 tvdd vss
X1 wake e1 s1 tvdd vss study_hdr_1
X2 e1   e2 s2 tvdd vss study_hdr_1
X3 e2   e3 s3 tvdd vss study_hdr_1
X4 e3   e4 s4 tvdd vss study_hdr_1
X5 e4   e5 s5 tvdd vss study_hdr_1
X6 e5   e6 s6 tvdd vss study_hdr_1
X7 e6   e7 s7 tvdd vss study_hdr_1
X8 e7   e8 s8 tvdd vss study_hdr_1
.ends chain_hdr_1

.subckt chain_hdr_4 wake s1 s2 s3 s4 s5 s6 s7 s8 tvdd vss
X1 wake e1 s1 tvdd vss study_hdr_4
X2 e1   e2 s2 tvdd vss study_hdr_4
X3 e2   e3 s3 tvdd vss study_hdr_4
X4 e3   e4 s4 tvdd vss study_hdr_4
X5 e4   e5 s5 tvdd vss study_hdr_4
X6 e5   e6 s6 tvdd vss study_hdr_4
X7 e6   e7 s7 tvdd vss study_hdr_4
X8 e7   e8 s8 tvdd vss study_hdr_4
.ends chain_hdr_4

* ---------------------------------------------------------------- all together
.subckt all_hdr_1 wake s1 s2 s3 s4 s5 s6 s7 s8 tvdd vss
X1 wake e1 s1 tvdd vss study_hdr_1
X2 wake e2 s2 tvdd vss study_hdr_1
X3 wake e3 s3 tvdd vss study_hdr_1
X4 wake e4 s4 tvdd vss study_hdr_1
X5 wake e5 s5 tvdd vss study_hdr_1
X6 wake e6 s6 tvdd vss study_hdr_1
X7 wake e7 s7 tvdd vss study_hdr_1
X8 wake e8 s8 tvdd vss study_hdr_1
.ends all_hdr_1

.subckt all_hdr_4 wake s1 s2 s3 s4 s5 s6 s7 s8 tvdd vss
X1 wake e1 s1 tvdd vss study_hdr_4
X2 wake e2 s2 tvdd vss study_hdr_4
X3 wake e3 s3 tvdd vss study_hdr_4
X4 wake e4 s4 tvdd vss study_hdr_4
X5 wake e5 s5 tvdd vss study_hdr_4
X6 wake e6 s6 tvdd vss study_hdr_4
X7 wake e7 s7 tvdd vss study_hdr_4
X8 wake e8 s8 tvdd vss study_hdr_4
.ends all_hdr_4

* ============================================================================
* Switched-domain loads
* ============================================================================

* Node "lowest" follows the lowest switched node, so one crossing gives the
* wake time whichever header finishes last.

* ---------------------------------------------------------------- separate
.subckt rail_separate s1 s2 s3 s4 s5 s6 s7 s8 lowest vss
C1 s1 vss {c_node}
C2 s2 vss {c_node}
C3 s3 vss {c_node}
C4 s4 vss {c_node}
C5 s5 vss {c_node}
C6 s6 vss {c_node}
C7 s7 vss {c_node}
C8 s8 vss {c_node}
R1 s1 vss {r_leak}
R2 s2 vss {r_leak}
R3 s3 vss {r_leak}
R4 s4 vss {r_leak}
R5 s5 vss {r_leak}
R6 s6 vss {r_leak}
R7 s7 vss {r_leak}
R8 s8 vss {r_leak}
B_LOW lowest vss V = min(min(min(v(s1),v(s2)),min(v(s3),v(s4))),min(min(v(s5),v(s6)),min(v(s7),v(s8))))
.ends rail_separate

* ---------------------------------------------------------------- joined
.subckt rail_joined s1 s2 s3 s4 s5 s6 s7 s8 lowest vss
X_LOAD s1 s2 s3 s4 s5 s6 s7 s8 lowest vss rail_separate
R12 s1 s2 {r_rail}
R23 s2 s3 {r_rail}
R34 s3 s4 {r_rail}
R45 s4 s5 {r_rail}
R56 s5 s6 {r_rail}
R67 s6 s7 {r_rail}
R78 s7 s8 {r_rail}
.ends rail_joined

* ============================================================================
* Test cases
* ============================================================================

* Every case has its own ideal TVDD source and package path, so the eight
* cases share only the wake edge and run from the same state.

V_WAKE wake 0 PULSE(0 {vdd} 1n 50p 50p 100n 200n)

* ---------------------------------------------------------------- hdr_1, separate
V_1SC  src_1sc  0        {vdd}
R_1SC  src_1sc  pkg_1sc  {r_pkg}
L_1SC  pkg_1sc  tvdd_1sc {l_pkg}
X_1SC  wake a1sc b1sc c1sc d1sc e1sc f1sc g1sc h1sc tvdd_1sc 0 chain_hdr_1
X_L1SC a1sc b1sc c1sc d1sc e1sc f1sc g1sc h1sc low_1sc 0 rail_separate

V_1SA  src_1sa  0        {vdd}
R_1SA  src_1sa  pkg_1sa  {r_pkg}
L_1SA  pkg_1sa  tvdd_1sa {l_pkg}
X_1SA  wake a1sa b1sa c1sa d1sa e1sa f1sa g1sa h1sa tvdd_1sa 0 all_hdr_1
X_L1SA a1sa b1sa c1sa d1sa e1sa f1sa g1sa h1sa low_1sa 0 rail_separate

* ---------------------------------------------------------------- hdr_1, joined
V_1JC  src_1jc  0        {vdd}
R_1JC  src_1jc  pkg_1jc  {r_pkg}
L_1JC  pkg_1jc  tvdd_1jc {l_pkg}
X_1JC  wake a1jc b1jc c1jc d1jc e1jc f1jc g1jc h1jc tvdd_1jc 0 chain_hdr_1
X_L1JC a1jc b1jc c1jc d1jc e1jc f1jc g1jc h1jc low_1jc 0 rail_joined

V_1JA  src_1ja  0        {vdd}
R_1JA  src_1ja  pkg_1ja  {r_pkg}
L_1JA  pkg_1ja  tvdd_1ja {l_pkg}
X_1JA  wake a1ja b1ja c1ja d1ja e1ja f1ja g1ja h1ja tvdd_1ja 0 all_hdr_1
X_L1JA a1ja b1ja c1ja d1ja e1ja f1ja g1ja h1ja low_1ja 0 rail_joined

* ---------------------------------------------------------------- hdr_4, separate
V_4SC  src_4sc  0        {vdd}
R_4SC  src_4sc  pkg_4sc  {r_pkg}
L_4SC  pkg_4sc  tvdd_4sc {l_pkg}
X_4SC  wake a4sc b4sc c4sc d4sc e4sc f4sc g4sc h4sc tvdd_4sc 0 chain_hdr_4
X_L4SC a4sc b4sc c4sc d4sc e4sc f4sc g4sc h4sc low_4sc 0 rail_separate

V_4SA  src_4sa  0        {vdd}
R_4SA  src_4sa  pkg_4sa  {r_pkg}
L_4SA  pkg_4sa  tvdd_4sa {l_pkg}
X_4SA  wake a4sa b4sa c4sa d4sa e4sa f4sa g4sa h4sa tvdd_4sa 0 all_hdr_4
X_L4SA a4sa b4sa c4sa d4sa e4sa f4sa g4sa h4sa low_4sa 0 rail_separate

* ---------------------------------------------------------------- hdr_4, joined
V_4JC  src_4jc  0        {vdd}
R_4JC  src_4jc  pkg_4jc  {r_pkg}
L_4JC  pkg_4jc  tvdd_4jc {l_pkg}
X_4JC  wake a4jc b4jc c4jc d4jc e4jc f4jc g4jc h4jc tvdd_4jc 0 chain_hdr_4
X_L4JC a4jc b4jc c4jc d4jc e4jc f4jc g4jc h4jc low_4jc 0 rail_joined

V_4JA  src_4ja  0        {vdd}
R_4JA  src_4ja  pkg_4ja  {r_pkg}
L_4JA  pkg_4ja  tvdd_4ja {l_pkg}
X_4JA  wake a4ja b4ja c4ja d4ja e4ja f4ja g4ja h4ja tvdd_4ja 0 all_hdr_4
X_L4JA a4ja b4ja c4ja d4ja e4ja f4ja g4ja h4ja low_4ja 0 rail_joined

* ============================================================================
* Analysis
* ============================================================================

.option noinit
.tran 1p 15n 0 1p

* ---------------------------------------------------------------- wake edge
.meas tran t_wake WHEN v(wake)='vdd/2' RISE=1

* The voltage across the 1 nH package inductor in millivolts equals the rate
* of change of the supply current in mA/ns.

* ---------------------------------------------------------------- hdr_1, separate
.meas tran hdr_1_separate_peak_chain_ma MAX par('-1e3*i(V_1SC)')
.meas tran hdr_1_separate_peak_all_ma   MAX par('-1e3*i(V_1SA)')
.meas tran hdr_1_separate_peak_ratio    param='hdr_1_separate_peak_chain_ma/hdr_1_separate_peak_all_ma'
.meas tran hdr_1_separate_didt_chain_ma_ns MAX par('1e3*abs(v(pkg_1sc,tvdd_1sc))')
.meas tran hdr_1_separate_didt_all_ma_ns   MAX par('1e3*abs(v(pkg_1sa,tvdd_1sa))')
.meas tran t_1sc WHEN v(low_1sc)='0.95*vdd' RISE=LAST
.meas tran t_1sa WHEN v(low_1sa)='0.95*vdd' RISE=LAST
.meas tran hdr_1_separate_wake_chain_ns param='1e9*(t_1sc-t_wake)'
.meas tran hdr_1_separate_wake_all_ns   param='1e9*(t_1sa-t_wake)'

* ---------------------------------------------------------------- hdr_1, joined
.meas tran hdr_1_joined_peak_chain_ma MAX par('-1e3*i(V_1JC)')
.meas tran hdr_1_joined_peak_all_ma   MAX par('-1e3*i(V_1JA)')
.meas tran hdr_1_joined_peak_ratio    param='hdr_1_joined_peak_chain_ma/hdr_1_joined_peak_all_ma'
.meas tran hdr_1_joined_didt_chain_ma_ns MAX par('1e3*abs(v(pkg_1jc,tvdd_1jc))')
.meas tran hdr_1_joined_didt_all_ma_ns   MAX par('1e3*abs(v(pkg_1ja,tvdd_1ja))')
.meas tran t_1jc WHEN v(low_1jc)='0.95*vdd' RISE=LAST
.meas tran t_1ja WHEN v(low_1ja)='0.95*vdd' RISE=LAST
.meas tran hdr_1_joined_wake_chain_ns param='1e9*(t_1jc-t_wake)'
.meas tran hdr_1_joined_wake_all_ns   param='1e9*(t_1ja-t_wake)'

* ---------------------------------------------------------------- hdr_4, separate
.meas tran hdr_4_separate_peak_chain_ma MAX par('-1e3*i(V_4SC)')
.meas tran hdr_4_separate_peak_all_ma   MAX par('-1e3*i(V_4SA)')
.meas tran hdr_4_separate_peak_ratio    param='hdr_4_separate_peak_chain_ma/hdr_4_separate_peak_all_ma'
.meas tran hdr_4_separate_didt_chain_ma_ns MAX par('1e3*abs(v(pkg_4sc,tvdd_4sc))')
.meas tran hdr_4_separate_didt_all_ma_ns   MAX par('1e3*abs(v(pkg_4sa,tvdd_4sa))')
.meas tran t_4sc WHEN v(low_4sc)='0.95*vdd' RISE=LAST
.meas tran t_4sa WHEN v(low_4sa)='0.95*vdd' RISE=LAST
.meas tran hdr_4_separate_wake_chain_ns param='1e9*(t_4sc-t_wake)'
.meas tran hdr_4_separate_wake_all_ns   param='1e9*(t_4sa-t_wake)'

* ---------------------------------------------------------------- hdr_4, joined
.meas tran hdr_4_joined_peak_chain_ma MAX par('-1e3*i(V_4JC)')
.meas tran hdr_4_joined_peak_all_ma   MAX par('-1e3*i(V_4JA)')
.meas tran hdr_4_joined_peak_ratio    param='hdr_4_joined_peak_chain_ma/hdr_4_joined_peak_all_ma'
.meas tran hdr_4_joined_didt_chain_ma_ns MAX par('1e3*abs(v(pkg_4jc,tvdd_4jc))')
.meas tran hdr_4_joined_didt_all_ma_ns   MAX par('1e3*abs(v(pkg_4ja,tvdd_4ja))')
.meas tran t_4jc WHEN v(low_4jc)='0.95*vdd' RISE=LAST
.meas tran t_4ja WHEN v(low_4ja)='0.95*vdd' RISE=LAST
.meas tran hdr_4_joined_wake_chain_ns param='1e9*(t_4jc-t_wake)'
.meas tran hdr_4_joined_wake_all_ns   param='1e9*(t_4ja-t_wake)'

.control
set num_threads=1
set rndseed=1
run
quit
.endc

.end
