# pll_ctrl: the logic's description (not built yet)

The logic (`rtl/`, SystemVerilog, `ref` domain plus a small `fb` domain, asynchronous active-low reset on
every flop) is not written yet; it stands in signoff/pending under `logic` and `flow`. This page holds the
rules it must keep, from the plan and from the second reading of the plan (cases C-1 to C-3 in
docs/review.md), so that the first RTL is written to them.

## startup
reset -> preset (vctrl at the preset divider, PFD and pumps off, divider in reset) -> band search -> acquire
-> watch.

## fb_count (DR-2, C-1)
- A counter clocked by `fb` itself, gated by a window flag launched on `ref`'s falling edge and synchronised
  into the `fb` domain by a two-flop synchroniser; `fb` is never sampled by `ref`.
- The count is read only after the `fb` domain says it is frozen: when the window flag's falling edge has
  passed the `fb` synchroniser and the counter has stopped, the `fb` domain raises `cnt_done` (a level),
  which is synchronised back into the `ref` domain (two flops); `ref` reads the count on `cnt_done`, never at
  a fixed number of `ref` cycles. In lock, fb edges coincide with ref edges, so a read two ref cycles after
  the window closes can land on the counter's last edge (63 -> 64 read mid-change as 0 or 127); in a search
  at N = 20 with the ring at 0.7 GHz the counter's last edge comes up to 57 ns after the window closes.
- If `cnt_done` does not come within a timeout of 8 reference cycles after the window closes (fb stopped or
  far too slow), the count is taken as zero: the search reads "too slow", and the lock detector reads "lost".
  A count is never reused for a later window.
- Bench: fb at 0.8, 1.0 and 1.2 x f_ref, fb in phase with ref, and fb stopped between windows.

## band_search (DR-10, C-2)
- Binary search MSB first with vctrl preset, W = 32 reference cycles a count, then a fourth count at the
  chosen band that decides "nearest" and the end-band check; `error` when even the end band misses by more
  than its half range, or lock does not come within a timeout.
- The band is chosen so that the target keeps a margin to the band's window end that covers the count error
  (1 in 32, ~3%) plus the ring's frequency drift over temperature and supply after the search; the ring
  bench's band overlap is sized for that margin (C-2).

## pump_code (DR-3)
icode from N and the chosen band, holding x1 N C_B(band) constant; overridable.

## lock_detect
Lock after 2 consecutive windows of 64 reference cycles within +-1 count; while locked, windows of 256
cycles, loss of lock at 3 or more off (sticky flag), which restarts the search.

## regs (C-3)
- A small synchronous register port: M, band and code overrides, start, status (lock, loss, error, chosen
  band).
- An M outside 6..10 is refused with a status bit and changes nothing.
- A valid M write while running clears `lock` at once, holds the divider in reset (`div_rst_n` low) while M
  changes, and restarts from preset and band search: the loop is the same at every ratio, and `lock` never
  stays high while the loop follows a new M outside its band's window.
