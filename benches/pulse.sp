sikel-strip pulse: 25,000 and 10,000 electrons at each trim code
.include core_pulse.inc

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach code 0 1 2 3 4 5 6 7
  foreach electrons 25000 10000
    alterparam trimcode = $code
    alterparam nelectrons = $electrons
    reset
    tran 0.1n 500n
    wrdata pulse_{$code}_{$electrons}.txt v(outp)-v(outn)
  end
end
.endc
.end
