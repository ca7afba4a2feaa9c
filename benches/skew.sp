Tiskew drive currents of every network and input vector
* ============================================================================
* skew.sp   DC drive currents for the skew figures
* ============================================================================

VDD vdd 0 {vdd}

* ---------------------------------------------------------------- invh_1
* One fixture for each vector that turns a network on. Y is held at the
* opposite rail by its own source, and the input levels in port order end the
* fixture's name.
XINVH_1_PD_1  invh_1_pd_1 vdd vdd 0 tiskew_invh_1
VINVH_1_PD_1  invh_1_pd_1 0   {vdd}
XINVH_1_PU_0  invh_1_pu_0 0   vdd 0 tiskew_invh_1
VINVH_1_PU_0  invh_1_pu_0 0   0

* ---------------------------------------------------------------- invl_1
XINVL_1_PD_1  invl_1_pd_1 vdd vdd 0 tiskew_invl_1
VINVL_1_PD_1  invl_1_pd_1 0   {vdd}
XINVL_1_PU_0  invl_1_pu_0 0   vdd 0 tiskew_invl_1
VINVL_1_PU_0  invl_1_pu_0 0   0

.control
set num_threads=1
op

* ---------------------------------------------------------------- currents (uA)
* into the pull-down and out of the pull-up, picked over by benches/skew_post.py
let invh_1_pd_1_ua = -i(vinvh_1_pd_1) * 1e6
let invh_1_pu_0_ua =  i(vinvh_1_pu_0) * 1e6
let invl_1_pd_1_ua = -i(vinvl_1_pd_1) * 1e6
let invl_1_pu_0_ua =  i(vinvl_1_pu_0) * 1e6

print invh_1_pd_1_ua invh_1_pu_0_ua
print invl_1_pd_1_ua invl_1_pu_0_ua
.endc
.end
