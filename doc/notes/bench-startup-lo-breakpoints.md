# startup bench: 8 minutes for a 40 us start-up record

- Symptom: `signoff sim signoff/orpwell.toml startup --corner tt` took 8 min 8 s of CPU for
  a 40 us transient with the LO stopped; the record had 1.76 million points, median step
  19 ps.
- Cause: the stopped LO was the running LO's pulse source with its swing scaled to zero.
  A pulse source sets a breakpoint at every edge whatever its swing, so the simulator
  stepped every 205 ps LO period through the whole record.
- Fix: a stopped LO of its own in the bench environment (`lostop`: both LO pins to 0 V
  through their 50 ohm, no source), used by every bench with the LO stopped or frozen. The
  same run then took under 2 s.
