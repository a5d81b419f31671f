* Receiver bench schedule, shared by its decks
.param t_clk = 50n
.param designed_cycles = 79
.param t_bit = 0.8n
.param t_period = {127 * t_bit}
.param t_release_1 = 0.313u
.param t_check_1 = {t_release_1 + 100 * t_clk}

.csparam t_clk = {t_clk}
.csparam designed_cycles = {designed_cycles}
.csparam t_bit = {t_bit}
.csparam t_release_1 = {t_release_1}
.csparam t_check_1 = {t_check_1}
