# SPEF bad-input corpus

Made by `python tests/spef_corpus.py` from `tests/cases/line4/line4.spef` (the flow's
own SPEF of line4); checked by tests/test_check_cmd.py. Each file's `expect:` line
(or `<file>.expect`) holds the regex its `obrin check` output must match; a file with
`with-case: line4` is checked as `obrin check tests/cases/line4 FILE` and reads clean alone.

Units in the file alone: every *L pin C read with *C_UNIT lies in 0.1-100 fF (sg13g2 input
pins are 1.5-10 fF, a wrong unit is 1000x off); some resistor equals the rppd R of OBRIN's
header note under *R_UNIT. A stray or mistyped node is found by its dangling end (no C, no
pin, no `// join` note) or its name (not a *CONN pin, a port, or this net's net:N).

| file | fault | shown by |
|---|---|---|
| negative_r.spef | a negative R | the file alone |
| zero_r.spef | a zero R | the file alone |
| r_underscore.spef | a resistance written 0_84375 (Python's float() takes it, OpenSTA does not) | the file alone |
| r_fullwidth.spef | a resistance in full-width digits (Python's float() takes them, OpenSTA does not) | the file alone |
| negative_c.spef | a negative C | the file alone |
| zero_c.spef | a zero C | the file alone |
| isolated_cap.spef | a C on a node no resistor touches | the file alone |
| broken_ladder.spef | one rppd of t1's ladder gone: the chain no longer reaches tb_t1_3 | the file alone |
| empty_res.spef | d0's *RES empty | the file alone |
| node_typo.spef | t1:12 typed tl:12 in a resistor | the file alone |
| conn_typo.spef | tb_t1_2:A typed tb_tl_2:A in *CONN | the file alone |
| pf_over_ff.spef | *C_UNIT 1 PF over fF numbers | the file alone |
| kohm_over_ohm.spef | *R_UNIT 1 KOHM over ohm numbers | the file alone |
| cut_at_net.spef | the file cut at the *D_NET o_t3_2 boundary | the file alone |
| truncated_in_net.spef | the file cut inside *D_NET t3 | the file alone |
| dropped_load.spef | tb_t2_1:A's *CONN entry dropped, its resistor kept | the file alone |
| stray_r.spef | a resistor to a node nothing else names | the file alone |
| wrong_d_cell.spef | *D of s3:A sg13g2_buf_8, s3:X still sg13g2_buf_2 | the file alone |
| total_c_x100.spef | t2's *D_NET total C x100 | the file alone |
| delimiter.spef | *DELIMITER . over names written with : | the file alone |
| missing_dnet.spef | *D_NET d0 dropped whole | only the case's extraction |
| dropped_load_whole.spef | tb_t1_2:A dropped with its resistor, the total C made to agree | only the case's extraction |
| stray_r_parallel.spef | a resistor in parallel with t1's R3 | only the case's extraction |
| wrong_d_cell_whole.spef | tb_t2_1 given *D sg13g2_buf_2 at both its pins | only the case's extraction |
| total_c_x100_whole.spef | o_t2's *CAP and total C x100, consistently | only the case's extraction |
| extra_nets.spef | 2000 nets the case does not have | only the case's extraction |
| binary.spef | binary bytes (an ELF header) | the file alone |
| gzip.spef | the good SPEF gzip-compressed | the file alone |
| non_utf8.spef | a latin-1 byte in a comment | the file alone |
