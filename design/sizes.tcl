# Charge pump sizes, chosen by hand until amblo size cp exists.
# Each MOS entry gives the finger width w and length l in um and the finger count ng,
# so a device's total width is w times ng. The main branch and the replica have
# entries of their own with equal values.

set sizes [dict create]

# Bias mirror
dict set sizes cp mn_bias        {w 3 l 9 ng 2}
dict set sizes cp mn_bias_p      {w 3 l 9 ng 2}
dict set sizes cp mn_bias_cp     {w 3 l 9 ng 2}
dict set sizes cp mp_bias        {w 4 l 4 ng 2}
dict set sizes cp mp_bias_cn     {w 4 l 4 ng 2}
dict set sizes cp mn_bias_cn     {w 1 l 4 ng 1}
dict set sizes cp mp_bias_cp     {w 4 l 4 ng 2}

# Main branch
dict set sizes cp mn_dn_src      {w 3 l 9 ng 8}
dict set sizes cp mn_dn_cas      {w 2 l 1 ng 8}
dict set sizes cp mn_dn_sw       {w 2 l 0.13 ng 2}
dict set sizes cp mn_dn_dump     {w 2 l 0.13 ng 2}
dict set sizes cp mp_up_fix      {w 4 l 4 ng 2}
dict set sizes cp mp_up_trim     {w 4 l 4 ng 16}
dict set sizes cp mp_up_cas      {w 4 l 0.5 ng 12}
dict set sizes cp mp_up_sw       {w 4 l 0.13 ng 2}
dict set sizes cp mp_up_dump     {w 4 l 0.13 ng 2}

# Replica branch
dict set sizes cp mn_dn_src_rep  {w 3 l 9 ng 8}
dict set sizes cp mn_dn_cas_rep  {w 2 l 1 ng 8}
dict set sizes cp mn_dn_sw_rep   {w 2 l 0.13 ng 2}
dict set sizes cp mp_up_fix_rep  {w 4 l 4 ng 2}
dict set sizes cp mp_up_trim_rep {w 4 l 4 ng 16}
dict set sizes cp mp_up_cas_rep  {w 4 l 0.5 ng 12}
dict set sizes cp mp_up_sw_rep   {w 4 l 0.13 ng 2}

# Replica amplifier
dict set sizes cp mn_amp_tail    {w 3 l 9 ng 1}
dict set sizes cp mn_amp_inl     {w 4 l 2 ng 4}
dict set sizes cp mn_amp_inr     {w 4 l 2 ng 4}
dict set sizes cp mp_amp_tail    {w 4 l 4 ng 1}
dict set sizes cp mp_amp_inl     {w 8 l 2 ng 4}
dict set sizes cp mp_amp_inr     {w 8 l 2 ng 4}
dict set sizes cp mp_amp_srcl    {w 4 l 4 ng 2}
dict set sizes cp mp_amp_srcr    {w 4 l 4 ng 2}
dict set sizes cp mp_amp_casl    {w 4 l 0.5 ng 4}
dict set sizes cp mp_amp_casr    {w 4 l 0.5 ng 4}
dict set sizes cp mn_amp_casl    {w 2 l 0.5 ng 4}
dict set sizes cp mn_amp_casr    {w 2 l 0.5 ng 4}
dict set sizes cp mn_amp_mirl    {w 2 l 8 ng 2}
dict set sizes cp mn_amp_mirr    {w 2 l 8 ng 2}

# Replica loop compensation, a Miller branch from vtrim to rep
dict set sizes cp r_zero         {w 0.5 l 20 b 0}
dict set sizes cp c_zero         {w 50 l 50}

# Dump buffer
# The first stage repeats the replica amplifier, but its mirror is short and
# narrow so that its pole stays above the buffer's crossover. The sink runs
# at 4 um, where it follows mn_bias within 10 % over the corners, at about
# 1.5 times the pump's current.
dict set sizes cp mn_buf_tail    {w 3 l 9 ng 1}
dict set sizes cp mn_buf_inl     {w 4 l 2 ng 4}
dict set sizes cp mn_buf_inr     {w 4 l 2 ng 4}
dict set sizes cp mp_buf_tail    {w 4 l 4 ng 1}
dict set sizes cp mp_buf_inl     {w 8 l 2 ng 4}
dict set sizes cp mp_buf_inr     {w 8 l 2 ng 4}
dict set sizes cp mp_buf_srcl    {w 4 l 4 ng 2}
dict set sizes cp mp_buf_srcr    {w 4 l 4 ng 2}
dict set sizes cp mp_buf_casl    {w 4 l 0.5 ng 4}
dict set sizes cp mp_buf_casr    {w 4 l 0.5 ng 4}
dict set sizes cp mn_buf_casl    {w 2 l 0.5 ng 4}
dict set sizes cp mn_buf_casr    {w 2 l 0.5 ng 4}
dict set sizes cp mn_buf_mirl    {w 1 l 2 ng 1}
dict set sizes cp mn_buf_mirr    {w 1 l 2 ng 1}
dict set sizes cp mp_buf_out     {w 5 l 0.35 ng 4}
dict set sizes cp mn_buf_sink    {w 4 l 4 ng 4}

# Dump buffer compensation, a Miller branch from gbuf to dump, and the dump
# node's own capacitor
dict set sizes cp r_buf_comp     {w 0.5 l 12 b 0}
dict set sizes cp c_buf_comp     {w 20 l 20}
dict set sizes cp c_dump         {w 20 l 20}
