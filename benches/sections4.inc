* ----------------------------------------------------------------------------
* sections4.inc   both betony4 sections at each Q code
* ----------------------------------------------------------------------------
* Lines of a .control block. $hi names the range, and each sweep writes
* section_$hi_Q.txt with section A's and section B's responses.
alterparam held_hi = $hi
foreach q 0 1 2 3
  alterparam qa = $q
  alterparam qb = $q
  reset
  if $hi eq 1
    ac dec 40 1k 100meg
  else
    ac dec 40 100 10meg
  end
  let ha = (v(xdut.xbiquad.ap) - v(xdut.xbiquad.an)) / (v(inp) - v(inn))
  let hb = (v(outp) - v(outn)) / (v(xdut.xbiquad.ap) - v(xdut.xbiquad.an))
  wrdata section_{$hi}_{$q}.txt ha hb
end
