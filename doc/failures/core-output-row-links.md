# Core layout: open sense-amplifier outputs

The first drawn column did not match its schematic. Netgen found OL and OR cut off from the first output buffers, and QR with them, because the StrongARM's OL and OR strips stopped 0.9 um above the output row and nothing joined them to the buffer inputs. A local interconnect link on OR's side could not go straight down, because the SAE poly contact sat in its path 0.06 um away.

Each strip now runs down in local interconnect to the output row, and the SAE contact moved 0.11 um outward, past the OR link, with a metal1 jog back to the SAE track. The same pass cleared the 286 Magic and 71 KLayout DRC errors that the DRC of `signoff run signoff/core.toml` reported on the first cut, almost all of them minimum enclosures (via1 and mcon pads, local interconnect around diffusion contacts) and three poly spacings at the output buffers and the write driver's data gates. `make layout` followed by `signoff extract signoff/core.toml core` now matches, and both DRC decks report no errors.
