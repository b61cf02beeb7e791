# cp: control limit in hold

The pump's control limit acts through the pump current (M45, M46 against the steering pair), so it did nothing while the pump was held. A stopped bus clock holds the pump, and the leak then carries vc past the limit towards forward base-collector bias on the control pairs (the review's finding on a stopped clock). The matched-load pump of commit 07c6655 also clamps vc in hold. That pump is not in the tree (see the note on why it stays out), so the pump in the tree still has no clamp in hold.

## Design

The clamp is a four-way selector with its own 4 uA tail M112 on the long-device line. M108 and M109 sit on vc_p and vc_n with their gates on the limit followers ls_p and ls_n, and M110 and M111 send the tail into vcc with their gates on the XOR followers xs_p and xs_n. One XOR follower is always at its high level, held or not, so the tail idles into vcc until a limit follower rises above that level. The clamp then sinks the tail from the high side of vc in every gear and in hold.

The clamp devices are a quarter of the idle devices' width, so the clamp takes half the tail about 45 mV of ls above the XOR level. That puts its knee at the top of the followers' swing, near the turbo limit, and keeps it off the limit's knee in tracking, where the cp bench reads the leak at 250 mV. A clamp of equal widths was tried first (see the attempts in the note on the matched loads) and pulled the tracking limit at ss_hot in to 233 and -196 mV, with cp_leak at 12.7%.

## Runs

Scratch deck from the cp bench at tt, pump held from time zero, vd preset to 225 mV for 300 ns, then a differential current from vc_n into vc_p standing in for the leak, cell of commit 07c6655 (schematic) and the same cell without the clamp. A current of 0.43 uA is 10% of a tracking step at tt (0.235 mV a bus cycle on 7.7 pF).

| Leak | Clamp | vd at 1, 2, 3, 4, 5 us, mV |
|---|---|---|
| 0.43 uA | without | 276, 325, 372, 419, 465 |
| 0.43 uA | with | 276, 314, 333, 341, 345 |
| 1 uA | without | 326, 445, 561 (to 3 us) |
| 1 uA | with | 321, 385, 418 (to 3 us) |

With the leak budget the clamp holds vd at 345 mV, about the turbo limit at tt (349 mV on the cp bench, commit 07c6655). A leak of more than twice the budget still moves vd on slowly, because the clamp's knee is soft at the top of the followers' swing.

## Cost

The clamp costs five devices and 4 uA in every gear. On the cp bench it moved the limits in by 3 to 6 mV and cp_leak at ss_hot from 6.29 to 6.46%, with tt and ff_cold unchanged within 0.01% (signoff runs of commits 660e0c1 and 07c6655). The headroom bench's 10 us stop with the 3-sigma leak of each sign has not been run on this cell.
