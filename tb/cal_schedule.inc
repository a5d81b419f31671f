* Calibration bench schedule
* The plain calibration has its full 100 cycles. The injected cases are read 84 cycles
* after their release, which the designed 79 cycles meet with room.
.param t_clk = 50n
.param t_untrimmed = 0.1u
.param t_release = 0.313u
.param t_check = {t_release + 100 * t_clk}
.param t_reset_plus = {t_check}
.param t_release_plus = {t_reset_plus + 0.2u}
.param t_check_plus = {t_release_plus + 84 * t_clk}
.param t_reset_minus = {t_check_plus}
.param t_release_minus = {t_reset_minus + 0.2u}
.param t_check_minus = {t_release_minus + 84 * t_clk}
.param t_stop = {t_check_minus + 10n}
.param inject_codes = 10

.csparam t_clk = {t_clk}
.csparam t_untrimmed = {t_untrimmed}
.csparam t_release = {t_release}
.csparam t_check = {t_check}
.csparam t_release_plus = {t_release_plus}
.csparam t_check_plus = {t_check_plus}
.csparam t_release_minus = {t_release_minus}
.csparam t_check_minus = {t_check_minus}
.csparam t_stop = {t_stop}
.csparam inject_codes = {inject_codes}
