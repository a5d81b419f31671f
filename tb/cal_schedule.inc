* Calibration bench schedule
.param t_clk = 50n
.param t_untrimmed = 0.6u
.param t_release = 1.013u
.param t_check = {t_release + 100 * t_clk}
.param t_settled = 6.3u
.param t_reset_plus = 6.3u
.param t_release_plus = 6.713u
.param t_check_plus = {t_release_plus + 100 * t_clk}
.param t_reset_minus = 11.8u
.param t_release_minus = 12.213u
.param t_check_minus = {t_release_minus + 100 * t_clk}
.param t_stop = {t_check_minus + 40n}
.param inject_codes = 10

.csparam t_clk = {t_clk}
.csparam t_untrimmed = {t_untrimmed}
.csparam t_release = {t_release}
.csparam t_check = {t_check}
.csparam t_settled = {t_settled}
.csparam t_release_plus = {t_release_plus}
.csparam t_check_plus = {t_check_plus}
.csparam t_release_minus = {t_release_minus}
.csparam t_check_minus = {t_check_minus}
.csparam t_stop = {t_stop}
.csparam inject_codes = {inject_codes}
