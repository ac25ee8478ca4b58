=================================================
Path gain set by the tg to tgb interval
=================================================

Seen
   The mismatch bench (30 kit mismatch draws at tt, extracted core, input
   held at +0.8 V and then -0.8 V differential from 50 ohm a side) gave a
   gain difference between the paths with a mean of -0.111 % and a sigma of
   0.219 %, so the gain_match row read 0.767 % against its 0.1 %. The 80 MS/s
   record with the full-scale 19.375 MHz tone on seeds 1 to 4 gave 52.61,
   56.69, 70.09 and 52.75 dB of SFDR (sfdr80_mismatch, extracted core), each
   miss set by the fs/2-fin image. The same record gives 69.85 dB without
   mismatch.

Cause
   The gain difference followed the difference between the paths' intervals
   from tg falling to tgb rising, with a correlation of -0.99 and a slope of
   -0.050 % per ps over the 30 seeds. Each path has its own tg and tgb
   chains, and the 3 nm length draw of each of their five active devices
   moved the interval by 0.9 to 2.3 ps (single devices shifted by hand,
   schematic core), 3.1 ps sigma a path in all. With tgb rising 17 ps after
   tg at tt, the NMOS channel charge and the turn-on charge of the PMOS
   dummies lie on the top plates uncancelled until the NMOS dummies turn on,
   and meanwhile settle back through the TG PMOS alone, whose conductance
   depends on the level. Extra load on tg_a or tgb_a (nominal devices,
   schematic core) moved path A's gain by -0.065 % per ps of interval near
   zero, falling to -0.024 % per ps at +60 ps.

Fix
   The TG PMOS now opens first. The tgb chain starts at tgoff with two
   stages, the tg chain keeps three from tgoff through tgon, and tgb rises
   about 125 ps before tg falls at tt (126 ps on the extracted core in the
   mismatch bench without mismatch, 182 ps at ss_hot and 88 ps at ff_cold).
   The charge of the PMOS and of the NMOS dummies then settles through the
   NMOS before it opens, and the held gain of a path moves by about 0.01 %
   per ps of that lead. Every stage of both chains after tgoff is four
   inverters in parallel, whose draws average, so the lead differs less
   between the paths. The gap before tgoff is 1.0u long in place of 1.1u,
   which brings the TG opening back to its earlier time after the edge.
   On the same 30 seeds the gain_match row read 0.097 % (mean -0.005 %,
   sigma 0.031 %), the gain difference followed the interval difference by
   +0.009 % per ps, and sfdr_80_mismatch read 69.25 to 70.69 dB on seeds 1
   to 4 (clean-clone CI run, tt, extracted core).

   The reorder moved other figures too, each still within its row: the
   common-mode pedestal fell from +117 to -3.4 mV (pedestal, tt), so the
   held output sits about 0.12 V lower; the gain from input to output rose
   from 0.943 to 0.967 (step); and the floating bottom plates dip to
   -0.411 V at ss_hot and -0.529 V at ff_cold against -0.280 and -0.421 V
   before (path_bottom, extracted core), which the pending item on the
   bottom-plate excursion records. At the crossing of fast devices, 3.6 V
   and -40 C with slow passives the hold feedthrough rose from 0.016 to
   0.036 % and the carry from 0.005 to 0.029 % (step, extracted core,
   outside CI), both under the 0.05 % of their rows.

Attempts
   Each attempt below was run with the mismatch bench on 30 seeds and with
   the row benches at the corners named, on the extracted core.

   1. tgb from tgoff in two stages of 7u/20u and 36u/67u, lead 181 ps at
      tt. gain_match read 0.078 %, but sfdr_10 fell to 61.77 dB at ff_cold
      against its 62 dB, sfdr80 read 64.44 dB at ss_hot and 64.55 dB at
      ff_cold, and at ss_hot the step bench stopped, because the input
      change 1.6 ns after the edge came before the TGs were open.
   2. The dummies driven from nets of their own, local complements of tg
      and tgb, with the TG order unchanged (schematic core): the held-sample
      error of the function bench rose to 2.72 mV at ff_cold against its
      2 mV, and the change was dropped.
   3. A lead of 84 ps at tt, with the tg stages split in four and a first
      gap of 1.0u: gain_match read 0.052 %, but sfdr80 read 60.28 dB at
      ss_hot and the model's error there was 5.21 dB against its 3 dB,
      because with the shorter lead the TG opening added HD3 at ss_hot.
   4. The first tgb stage as four inverters of 1.25u/3.75u, lead 124 ps:
      gain_match read 0.120 % and the model's error at ss_hot 3.36 dB.
   5. As 4, with tgon, the last tg stage and the last tgb stage also split
      in four: kept, with the figures above.

   Before these, three orders were tried on the schematic core at tt with
   nominal devices, by load on the driver nodes: tgb later than tg by up to
   195 ps, where the gain still moved by 0.004 % per ps and fell by 3 % in
   all; tgb earlier by 20 to 60 ps, where it moved by 0.068 % per ps; and
   tgb earlier by about 80 ps with a slowed tg edge, a stationary point that
   moved to about -45 ps at ff_cold and beyond -150 ps at ss_hot. A longer
   lead lost HD3 at ff_cold and a shorter one at ss_hot, so the lead was
   kept near the middle, and the splits lower the lead's sigma by the root
   of their count.
