* Passive parallel tank, 2.5 nH, 0.43 pF and 765 ohm from top to ground
ltank top 0 2.5n
ctank top 0 0.43p
rtank top 0 765
