# Run u5c-levels-a

The characteriser before and after its rearrangement by level (design review
T3): commit 77abe3e (deck.py and latch.py importing each other) against
030f741 (spice, comb, latch, session), each on a fresh clone with the same
build/extracted/ (from `make cells` at 77abe3e; the layouts are the same in
both commits); 2026-12-23; three corners side by side, one ngspice thread a
session, 8 cores shared with other runs.

## Commands

    python -m jetclock char --corner C --out OUT      # C: typ, slow, fast; OUT: one folder a commit
    cmp BEFORE/liberty/jc_C.lib AFTER/liberty/jc_C.lib
    diff -r BEFORE/verilog AFTER/verilog

## Result

The three Liberty files are byte-equal, and equal to the committed
liberty/jc_typ.lib, jc_slow.lib and jc_fast.lib; verilog/ is equal.

| corner | sha256 of jc_C.lib (both commits) |
|---|---|
| typ | b4a88f03d8ff58707179ac2e8eb8ffaf99e8f503571a945b3141795839196d02 |
| slow | 395d03189f04514811ef05945a68b5183b67af76636a8a7a3bf4c0e5aa873417 |
| fast | b828c43b8ec14b3664f53eeda029cfccc122d0fd6d773734fe049de8ab8beba1 |

The generated decks (main session, rating and rated half period, each corner,
with a made-up rated load) were also written by both commits and compared
with `diff -r`: they differ only in the comment on their second line, which
names the generator (`jetclock.char.deck` before, `jetclock.char` after).

Session times at typ, from the progress lines (seconds from the session's
start): jc_bibuf_x4 done at 61.9 and 63.2 s, jc_dlat_x1 at 591.2 and 578.1 s.
