* Frontend bench schedule
.param t_clk = 50n
.param designed_cycles = 79
.param t_reset_1 = 0
.param t_release_1 = 0.313u
.param t_check_1 = {t_release_1 + 100 * t_clk}
.param t_reset_2 = {t_check_1}
.param t_release_2 = {t_reset_2 + 0.2u}
.param t_check_2 = {t_release_2 + 100 * t_clk}
.param t_power_from = {t_check_2 - 0.5u}
.param t_power_to = {t_check_2}
.param t_bit = 0.8n
.param t_pattern = {t_check_2 + 10n}
.param t_prbs = {t_pattern + 127 * t_bit}
.param t_prbs_end = {t_prbs + 127 * t_bit}
.param t_step = {t_prbs_end + 20n}
.param t_stop = {t_step + 150n}

.csparam t_clk = {t_clk}
.csparam designed_cycles = {designed_cycles}
.csparam t_reset_1 = {t_reset_1}
.csparam t_release_1 = {t_release_1}
.csparam t_check_1 = {t_check_1}
.csparam t_reset_2 = {t_reset_2}
.csparam t_release_2 = {t_release_2}
.csparam t_check_2 = {t_check_2}
.csparam t_power_from = {t_power_from}
.csparam t_power_to = {t_power_to}
.csparam t_bit = {t_bit}
.csparam t_prbs = {t_prbs}
.csparam t_prbs_end = {t_prbs_end}
.csparam t_stop = {t_stop}
