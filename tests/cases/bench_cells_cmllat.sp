* behavioural cmllat_x1 for the bench tests
.subckt cmllat_x1 D D_N CK CK_N Q Q_N VBN VDD VSS

* stored level
* The level follows D while CK is high and keeps its own side in hold. It settles at track_keep of its
* full value in track and at hold_keep in hold, so 1 for both gives an ideal latch. With follows_clock
* set, the level follows CK instead of D, so a divider of two such latches never divides.
Btarget target VSS V = ({follows_clock} > 0.5) ? ((V(CK) > V(CK_N)) ? 1 : 0) : ((V(CK) > V(CK_N)) ? 0.5 + ((V(D) > V(D_N)) ? 0.5 : -0.5) * {track_keep} : 0.5 + ((V(stored) > 0.5) ? 0.5 : -0.5) * {hold_keep})
Cstored stored VSS 1p
Bstored VSS stored I = 0.1 * (V(target) - V(stored))

* clock phase timers, one volt per ns
* Each timer runs through its own clock phase and is cleared in the other one. Its peak is held
* through the other phase, so the length of the last phase of either level is known at all times.
* Both peaks start at 1000 ns, so the swing is full before the first phase has ended. Each peak lags
* its timer by 10 ps, so a phase reads some 10 ps short.
Ctimer_high timer_high VSS 1p
Btimer_high VSS timer_high I = ((time > 0) && (V(CK) > V(CK_N))) ? 1m : -0.1 * V(timer_high)
Ctimer_low timer_low VSS 1p
Btimer_low VSS timer_low I = ((time > 0) && (V(CK) < V(CK_N))) ? 1m : -0.1 * V(timer_low)
Cpeak_high peak_high VSS 1p
Bpeak_high VSS peak_high I = (time <= 0) ? 0.1 * (1000 - V(peak_high)) : ((V(CK) > V(CK_N)) ? 0.1 * (V(timer_high) - V(peak_high)) : 0)
Cpeak_low peak_low VSS 1p
Bpeak_low VSS peak_low I = (time <= 0) ? 0.1 * (1000 - V(peak_low)) : ((V(CK) < V(CK_N)) ? 0.1 * (V(timer_low) - V(peak_low)) : 0)

* full swing
* The swing is full while the last phase of the other clock level lasted at least half a period of
* toggle_limit, and swing_fast otherwise.
Bfull full VSS V = (((V(CK) > V(CK_N)) ? V(peak_low) : V(peak_high)) >= 0.5e9 / {toggle_limit}) ? 1 : 0

* outputs
BQ Q VSS V = V(VDD,VSS) - {latch_drop} - ((V(full) > 0.5) ? {swing_q} : {swing_fast}) * (1 - V(stored))
BQ_N Q_N VSS V = V(VDD,VSS) - {latch_drop} - ((V(full) > 0.5) ? {swing_q_n} : {swing_fast}) * V(stored)

* pair tails, each a VGS_on below the higher gate of its pair
Btail tail VSS V = max(V(CK), V(CK_N)) - ((V(CK) > V(CK_N)) ? {vgs_on_ck} : {vgs_on_ck_n})
Bt_sample t_sample VSS V = max(V(D), V(D_N)) - ((V(D) > V(D_N)) ? {vgs_on_d} : {vgs_on_d_n})
Bt_hold t_hold VSS V = max(V(Q), V(Q_N)) - ((V(Q) > V(Q_N)) ? {vgs_on_q} : {vgs_on_q_n})

.ends cmllat_x1
