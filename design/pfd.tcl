# amblo size pfd
# Sizes of the pfd, written by amblo size pfd. Rebuild them with the command above instead of editing them.

set pfd [dict create]
dict set pfd slowest {ss_hot 1.08 125}
dict set pfd fastest {ff_cold 1.32 -40}
dict set pfd pulse_target_ps {250}
dict set pfd delay_length {0.35}
dict set pfd driver {5 2.5}
dict set pfd balance {4}

set sizes [dict create]
dict set sizes pfd mn_d_a {w 2 l 0.13 ng 1}
dict set sizes pfd mn_d_buf {w 1 l 0.13 ng 1}
dict set sizes pfd mn_d_clk {w 2 l 0.13 ng 1}
dict set sizes pfd mn_d_comp {w 2.5 l 0.13 ng 1}
dict set sizes pfd mn_d_inv1 {w 1 l 0.13 ng 1}
dict set sizes pfd mn_d_keepc {w 1.5 l 0.13 ng 1}
dict set sizes pfd mn_d_keept {w 1.5 l 0.13 ng 1}
dict set sizes pfd mn_d_pass {w 0.5 l 0.13 ng 1}
dict set sizes pfd mn_d_rst {w 1 l 0.13 ng 1}
dict set sizes pfd mn_d_true {w 2.5 l 0.13 ng 1}
dict set sizes pfd mn_delay1 {w 1 l 0.35 ng 1}
dict set sizes pfd mn_delay2 {w 1 l 0.35 ng 1}
dict set sizes pfd mn_en {w 1 l 0.13 ng 1}
dict set sizes pfd mn_hold_e {w 1 l 0.13 ng 1}
dict set sizes pfd mn_hold_r {w 1 l 0.13 ng 1}
dict set sizes pfd mn_nor_d {w 1 l 0.13 ng 1}
dict set sizes pfd mn_nor_u {w 1 l 0.13 ng 1}
dict set sizes pfd mn_rst {w 2 l 0.13 ng 1}
dict set sizes pfd mn_u_a {w 2 l 0.13 ng 1}
dict set sizes pfd mn_u_buf {w 1 l 0.13 ng 1}
dict set sizes pfd mn_u_clk {w 2 l 0.13 ng 1}
dict set sizes pfd mn_u_comp {w 2.5 l 0.13 ng 1}
dict set sizes pfd mn_u_inv1 {w 1 l 0.13 ng 1}
dict set sizes pfd mn_u_keepc {w 1.5 l 0.13 ng 1}
dict set sizes pfd mn_u_keept {w 1.5 l 0.13 ng 1}
dict set sizes pfd mn_u_pass {w 0.5 l 0.13 ng 1}
dict set sizes pfd mn_u_rst {w 1 l 0.13 ng 1}
dict set sizes pfd mn_u_true {w 2.5 l 0.13 ng 1}
dict set sizes pfd mp_d_b {w 2 l 0.13 ng 1}
dict set sizes pfd mp_d_buf {w 2 l 0.13 ng 1}
dict set sizes pfd mp_d_clk {w 2 l 0.13 ng 1}
dict set sizes pfd mp_d_comp {w 5 l 0.13 ng 1}
dict set sizes pfd mp_d_inv1 {w 2 l 0.13 ng 1}
dict set sizes pfd mp_d_keepc {w 3 l 0.13 ng 1}
dict set sizes pfd mp_d_keept {w 3 l 0.13 ng 1}
dict set sizes pfd mp_d_loadc {w 4 l 0.13 ng 1}
dict set sizes pfd mp_d_loadt {w 4 l 0.13 ng 1}
dict set sizes pfd mp_d_pass {w 1 l 0.13 ng 1}
dict set sizes pfd mp_d_rst {w 2 l 0.13 ng 1}
dict set sizes pfd mp_d_true {w 5 l 0.13 ng 1}
dict set sizes pfd mp_delay1 {w 2 l 0.35 ng 1}
dict set sizes pfd mp_delay2 {w 2 l 0.35 ng 1}
dict set sizes pfd mp_en {w 2 l 0.13 ng 1}
dict set sizes pfd mp_hold_e {w 2 l 0.13 ng 1}
dict set sizes pfd mp_hold_r {w 2 l 0.13 ng 1}
dict set sizes pfd mp_nor_d {w 2 l 0.13 ng 1}
dict set sizes pfd mp_nor_u {w 2 l 0.13 ng 1}
dict set sizes pfd mp_rst {w 4 l 0.13 ng 1}
dict set sizes pfd mp_u_b {w 2 l 0.13 ng 1}
dict set sizes pfd mp_u_buf {w 2 l 0.13 ng 1}
dict set sizes pfd mp_u_clk {w 2 l 0.13 ng 1}
dict set sizes pfd mp_u_comp {w 5 l 0.13 ng 1}
dict set sizes pfd mp_u_inv1 {w 2 l 0.13 ng 1}
dict set sizes pfd mp_u_keepc {w 3 l 0.13 ng 1}
dict set sizes pfd mp_u_keept {w 3 l 0.13 ng 1}
dict set sizes pfd mp_u_pass {w 1 l 0.13 ng 1}
dict set sizes pfd mp_u_rst {w 2 l 0.13 ng 1}
dict set sizes pfd mp_u_true {w 5 l 0.13 ng 1}
