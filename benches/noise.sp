sikel-strip noise: .noise through the chain and the transient gain at each trim code
.include core_pulse.inc

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
foreach code 0 1 2 3 4 5 6 7
  alterparam trimcode = $code
  reset
  tran 0.1n 500n
  wrdata pulse_{$code}_25000.txt v(outp)-v(outn)
  noise v(outp,outn) istrip dec 20 1k 1g 1
  setplot noise2
  print all > noise_{$code}.txt
end
.endc
.end
