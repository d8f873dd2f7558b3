# Precharge well taps beside the data cells' well strip

Each of the precharge and the write driver passes DRC on its own, but the blocks also have to pass when they are placed under the array. A stack of two columns was checked with the kit's three KLayout decks, as signoff runs them: the data cells' 2 x 2 tile, two precharges under it and two write drivers under those, once with the columns side by side and once with the second column mirrored. The check is a script in the build folder and was not committed.

The first precharge drawing had its well taps at x = ±0.64 um, centred 0.455 um below the top edge. The stack failed NW.d at four places. The data cells' n-well strip (|x| < 0.46 um) meets the precharge's n-well at the top edge, and the corner that it leaves there lay 0.28 um from the taps' N+ diffusion. The taps now sit 0.46 um in from the side edges, clear of the strip's corners and 0.285 um inside a lone block's well, so NW.e still holds at the ends of a row. Both stacks then passed all three decks with no violation.
