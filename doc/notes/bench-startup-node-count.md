# startup: a longer node list crashed ngspice

- Symptom: with the LO buffer's new self-bias nodes (g2p, x3) added to the start-up bench's
  list, ngspice ended with a segmentation fault (exit -11) at every corner, after the
  operating point; signoff reported no value.
- Cause: the list had grown to 23 nodes while the vectors that hold the operating point and
  the end of the ramp were made 21 long; the loop wrote past them.
- Fix: vectors of 23 (25 since the buffers' third centred stage). A shorter list stops the bench with an error; a longer one still
  crashes ngspice, which signoff counts as a run with no value. A length taken from the list
  at run time would be better, but ngspice's vector() took neither a variable nor a vector
  as its argument here.
- Run: `signoff sim signoff/orpwell.toml startup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.
