code lines of the code table, as the analog benches drive them
* vlogic = 1 so that each line reads as its bit; the f0, Q and trim codes are swept below
.param vlogic = 1
.param f0_code = 0
.param q_code = 0
.include ../../benches/codes.inc

vreset_f0 reset_f0 0 {f0_10mhz}
vreset_q reset_q 0 {q1}
vreset_trim reset_trim 0 {lead_trim_typical}

.control
set num_threads=1
op
echo "reset f0 $&v(reset_f0) q $&v(reset_q) trim $&v(reset_trim)" > code_lines.txt
foreach q 0 1 2 3 4 5 6 7
  alterparam q_code = $q
  reset
  op
  echo "q $q qh $&v(qh_line3) $&v(qh_line2) $&v(qh_line1) $&v(qh_line0) ql $&v(ql_line3) $&v(ql_line2) $&v(ql_line1) $&v(ql_line0)" >> code_lines.txt
end
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam lead_trim = $trim
  reset
  op
  echo "trim $trim lt $&v(lt_line3) $&v(lt_line2) $&v(lt_line1) $&v(lt_line0)" >> code_lines.txt
end
quit
.endc
.end
