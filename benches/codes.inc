* code table of the filter, the one place the benches take codes from
.param f0_top = 15
.param f0_bottom = 0
.param f0_10mhz = 3
.param q1 = 3
.param q2 = 7
.param lead_trim_typical = 4
.param lead_trim = {lead_trim_typical}

* extra-unit lines of each Q code: kh raises gmH (q above 3), kl raises gmL (q below 3)
* the code register's decoder and reset codes are typed out from this table (make rtl), whose
* script reads kh and kl only as chains of 'q == N ? M' that end in a default
.func kh(q) = {q == 7 ? 8 : q == 6 ? 5 : q == 5 ? 2 : q == 4 ? 1 : 0}
.func kl(q) = {q == 0 ? 6 : q == 1 ? 3 : q == 2 ? 2 : 0}
.func bit(n, k) = {floor(n / pow(2, k)) - 2 * floor(n / pow(2, k + 1))}

* static code lines from the code register, 1 kOhm source impedance
vf0_0 f0_line0 0 {vlogic * bit(f0_code, 0)}
vf0_1 f0_line1 0 {vlogic * bit(f0_code, 1)}
vf0_2 f0_line2 0 {vlogic * bit(f0_code, 2)}
vf0_3 f0_line3 0 {vlogic * bit(f0_code, 3)}
rf0_0 f0_line0 f0_code0 1k
rf0_1 f0_line1 f0_code1 1k
rf0_2 f0_line2 f0_code2 1k
rf0_3 f0_line3 f0_code3 1k

vqh0 qh_line0 0 {vlogic * bit(kh(q_code), 0)}
vqh1 qh_line1 0 {vlogic * bit(kh(q_code), 1)}
vqh2 qh_line2 0 {vlogic * bit(kh(q_code), 2)}
vqh3 qh_line3 0 {vlogic * bit(kh(q_code), 3)}
rqh0 qh_line0 qh0 1k
rqh1 qh_line1 qh1 1k
rqh2 qh_line2 qh2 1k
rqh3 qh_line3 qh3 1k

vql0 ql_line0 0 {vlogic * bit(kl(q_code), 0)}
vql1 ql_line1 0 {vlogic * bit(kl(q_code), 1)}
vql2 ql_line2 0 {vlogic * bit(kl(q_code), 2)}
vql3 ql_line3 0 {vlogic * bit(kl(q_code), 3)}
rql0 ql_line0 ql0 1k
rql1 ql_line1 ql1 1k
rql2 ql_line2 ql2 1k
rql3 ql_line3 ql3 1k

* lead trim, set once for each die at 27 C and 3.3 V
vlt0 lt_line0 0 {vlogic * bit(lead_trim, 0)}
vlt1 lt_line1 0 {vlogic * bit(lead_trim, 1)}
vlt2 lt_line2 0 {vlogic * bit(lead_trim, 2)}
vlt3 lt_line3 0 {vlogic * bit(lead_trim, 3)}
rlt0 lt_line0 lt0 1k
rlt1 lt_line1 lt1 1k
rlt2 lt_line2 lt2 1k
rlt3 lt_line3 lt3 1k
