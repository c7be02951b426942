# cirpave commands

Each primitive command draws one Magic cell from layers in the sky130A technology and
returns a dict of the cell's name, width, height and ports, with the SPICE subcircuit of its
devices under `spice`. Lengths are in micrometres on the 5 nm grid. A bad parameter
is refused with an error that names it as written, and nothing is drawn. A length off
the grid is refused, since the hand-written schematic carries the written value.

    package require cirpave
    cirpave::diffpair  name dp1 device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB BB AA} dummies 1 guard ptap
    cirpave::diffpair  name dps1 device nfet_g5v0d10v5 w 4 l 1 pattern {AA BB BB AA} dummies 1 source split
    cirpave::mirror    name cm1 device nfet_g5v0d10v5 w 4 l 2 ratio {1 1 2} pattern interdigit dummies 1 guard ptap
    cirpave::resistor  name r1 w 5.73 l 8 guard ptap
    cirpave::resrow    name row1 w 5.73 l 8 n 4 dummies 1 guard ptap
    cirpave::r2r       name dac1 w 5.73 l 42 bits 8 dummies 1 guard ptap
    cirpave::pnparray  name q1 w 3.40 ratio 8 dummies 1
    cirpave::guardring name gr1 around {0 0 10 5} type ptap width 0.41

## Finger rows

diffpair and mirror draw their devices as rows of fingers on one diffusion strip.
A token of the pattern is two fingers of one device that share a drain, so both row
ends and every boundary between tokens are the common source s. The dummies at each
row end have gate, source and drain on s. They carry no current, and LVS drops them
as shorted devices. A pair with split sources draws each row as several strips, as
its section below describes. Each source and drain stripe reaches the metal2 rail of its net
through its own via, so every stripe of a net sees the same wiring.
Each gate runs from a left edge on the grid to l later, so every finger of a row,
dummies included, has the l asked for, whether l is an even or an odd count of 5 nm
steps. Where it is odd, the gate's poly contact stands on the grid 2.5 nm left of the
gate's centre.
Every row or column of contact cuts stands at one pitch on the grid, never under the
cut's size plus its spacing, and the group is centred to the grid.

| device | model | least w | least l | ring | body port |
|---|---|---|---|---|---|
| nfet_g5v0d10v5 | sky130_fd_pr__nfet_g5v0d10v5 | 0.42 um | 0.5 um | ptap | vss |
| pfet_g5v0d10v5 | sky130_fd_pr__pfet_g5v0d10v5 | 0.42 um | 0.5 um | ntap, in an n-well | vdd |

With `guard none` the cell has no ring and no body port, and a block that places
several groups rings them together. A PMOS group then still gets its n-well. The
subcircuit line under `spice` lists the ports drawn, and puts the body on an inner net
that the cell does not tie: vsub for NMOS, where Magic extracts the substrate, and
vwell for PMOS, the n-well.

## cirpave::diffpair

| parameter | default | meaning |
|---|---|---|
| name | required | cell name |
| device | nfet_g5v0d10v5 | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| w, l | required | finger width and gate length |
| pattern | required | tokens AA and BB, rows bottom up, `/` between rows |
| dummies | 1 | dummy fingers at each row end, or with split sources at each strip end |
| dummynet | s | the net of the dummies, the shared source |
| guard | ptap for NMOS, ntap for PMOS | or none |
| centroid | on | off draws a pattern whose halves' centroids differ |
| source | common | split gives A and B sources of their own |

The halves must have equal token counts. Two rows with mirrored patterns, such as
`{AA BB / BB AA}`, put the halves in common centroid in both directions. The
wiring of the halves is mirror-symmetric: A's gate rail lies above each row and B's
below, and A's drain rail lies as far above the source rail as B's lies below it.
The three metal2 rails make 1.2 um the least w of a pair.

With `centroid on` a pattern whose halves' token centroids differ is refused, and
the message gives A's offset from B. One row of three tokens a half, such as
`{AA BB BB AA AA BB}`, can do no better than a third of a token pitch. `centroid off`
draws such a pattern for an interdigitated pair whose .match says
`centroid = false`.

| port | net |
|---|---|
| da, db | drains of A and B |
| ga, gb | gates of A and B |
| s | common source (source common) |
| sa, sb | sources of A and B (source split) |
| vss or vdd | body, on the ring |

A one-row pair has its drain and source ports on the metal2 rails and its gate ports
on the metal1 gate rails. A two-row pair has them on metal3 straps beside the rows,
A's on the left and B's on the right. The ring carries no metal above metal1, so a
block's wires in metal2 and above cross it to reach every port.

### Split source

With `source split` the halves have their own sources sa and sb, which a block joins
outside the cell, for instance through a resistor that trims the pair's offset. The
same cell serves a cascode pair with its gates tied outside, a pair of source
followers with their drains tied outside and a pair of diodes, each half with its gate
tied to its drain outside. Where an A token met a B token on one strip
they would share a source stripe, so every run of adjacent tokens of one half is drawn
on a diffusion strip of its own. Neighbouring strips stand 0.3 um apart, the spacing
of MV diffusion (diff/tap.15a) in the kit's Magic deck.

Each strip has `dummies` dummy fingers at both its ends, with gate, source and drain
on that strip's source, so that every finger of either half sees the same neighbours.
dummynet stays s, which here means each strip's own source.

Four metal2 rails carry da, sa, sb and db at one pitch, A's two above the middle of the
strips and B's two mirrored below, which makes 1.64 um the least w. The pattern
`{AA BB BB AA}` at w 4 um and l 1 um makes a pair 21.35 um wide with split sources,
against 15.01 um with a common source.

The centroid check places each token where the strips put it, breaks included. One
row `{AA BB BB AA AA BB}` at l 0.5 um with one dummy thus puts A's centroid 1.25 um
left of B's with split sources, against 0.527 um with a common source.

## cirpave::mirror

| parameter | default | meaning |
|---|---|---|
| name | required | cell name |
| device | nfet_g5v0d10v5 | nfet_g5v0d10v5 or pfet_g5v0d10v5 |
| w, l | required | finger width and gate length |
| ratio | required | two or more positive integers, the reference first |
| pattern | interdigit | interdigit, or one row of tokens such as `{AA RR AA}` |
| unit | auto | tokens a ratio unit |
| dummies | 1 | dummy fingers at each end of the row |
| guard | ptap for NMOS, ntap for PMOS | or none |
| diode | 1 | 1 joins the reference's drain to the gate, 0 gives it the port dr |

The reference is R and the outputs are A, B, C and on in ratio order, skipping D.
All gates share one rail above the row. The metal2 rails hold one net each, the
reference drain, the output drains and s, so w must be 0.44 um a rail at least. The
rails stand at one pitch on the grid.

`pattern interdigit` gives device i the tokens ratio_i times unit. The row is a left
half, a centre token and the left half mirrored, so that every output's gate
centroid equals the reference's. The left half spreads each device's tokens evenly,
and only a device with an odd token count can take the centre. `unit auto` takes one
token a ratio unit, or two where more than one device would have an odd count. A
ratio of {1 1 2} thus gives `BB RR AA BB BB AA RR BB`. An explicit pattern is drawn
as given once its token counts are in the ratio.

| port | net |
|---|---|
| dr | reference drain (diode 0 only) |
| g | common gate, and the reference drain with diode 1 |
| da, db, ... | drains of the outputs |
| s | common source |
| vss or vdd | body, on the ring |

## Resistors

cirpave::resistor and cirpave::resrow draw units of sky130_fd_pr__res_xhigh_po. A unit
is a body of uhrpoly between two heads of 2.16 um, each head a poly resistor contact
(xpc) under local interconnect, mcons and a metal1 pad. Magic extracts xhrpoly as
sky130_fd_pr__res_high_po, so the body is never painted in that layer.

The length l is the one Magic extracts and the kit's model takes. It runs 0.08 um
into each head, so the body is drawn 0.16 um shorter than l. A body must be 0.35 um
long at least, which makes the least l 0.51 um. The width is one of the kit's five,
and each has its own model name.

| w (um) | model |
|---|---|
| 0.35 | sky130_fd_pr__res_xhigh_po_0p35 |
| 0.69 | sky130_fd_pr__res_xhigh_po_0p69 |
| 1.41 | sky130_fd_pr__res_xhigh_po_1p41 |
| 2.85 | sky130_fd_pr__res_xhigh_po_2p85 |
| 5.73 | sky130_fd_pr__res_xhigh_po_5p73 |

In the kit's model at tt and 25 C a unit is 2000 ohm/sq over an effective length
l - 0.0592 um and width w - 0.056 um, with a head of 188.2 ohm um / (weff + 1.41 um)
at each end. Below w 0.69 um the effective width loses a further 0.0672 um for each
um under 0.69. The unit of w 0.35 l 4 below is therefore 28% above 2000 l / w, and
the unit of w 5.73 l 8 is 2% above it.

| unit | hand calculation | ngspice on Magic's extraction |
|---|---|---|
| w 5.73 l 8 | 2852 ohm | 2852.1 ohm |
| w 0.35 l 4 | 29291 ohm | 29290.6 ohm |

The simulated values were printed by `ngspice -b res_value.sp` on the deck that the
test res-value of tests/lib/res.test writes in build/tcltest, at commit f184315. The
test holds every unit within 2% of its hand calculation in each run of `make test-lib`.

Units of a row stand side by side 0.48 um apart, heads at one height. The dummy
units at each end have both heads on vss. A metal1 strap beside each end of the row
joins the dummies' heads and meets the ptap ring, or with `guard none` a metal1 bar
under the row joins the two straps. The ring keeps 0.48 um from the units.

| parameter | resistor | resrow | meaning |
|---|---|---|---|
| name | required | required | cell name |
| w, l | required | required | unit width and length |
| n | | required | active units |
| dummies | | 1 | dummy units at each end |
| guard | ptap | ptap | ptap or none |

| port | resistor | resrow |
|---|---|---|
| top head | a | a1, a2, ... |
| bottom head | b | b1, b2, ... |
| vss | the ring | the ring, or the dummies' bar with guard none |

A cell has the vss port where it draws a ring or dummies. With `guard none` and no
dummies it has none. The subcircuit line under `spice` lists the ports in the order
of the table.

The units' body is vss where the ring ties the substrate. With `guard none` the cell
reaches no substrate, and Magic extracts the body on its substrate node VSUBS. The
subcircuit then puts the body on the inner net vsub, also where the dummies give a vss
port, since their bar is metal only. LVS does not compare resistor bodies. A block's
schematic writes its units with the body on the ground that the block's rings tie.

## cirpave::r2r

cirpave::r2r draws the inverse R-2R current divider of a trim DAC ([FAI] section 2.2,
Fig. 5) from one res_xhigh_po unit. The reference current enters node n1. Series units
join the nodes n1 to nB, and from each node nk a 2R branch of two units in series runs
to its end bk. Node nB has one more 2R branch to the terminating end bt. The switches
that steer each branch to one output or the other stand outside the cell. With every
end at one voltage, branch k carries Iref/2^k. A divider of B bits has 3B + 1 units:
B - 1 series units and B + 1 branches of two.

| parameter | default | meaning |
|---|---|---|
| name | required | cell name |
| w, l | required | unit width and length, as for resrow |
| bits | required | B, from 2 to 10 |
| dummies | 1 | dummy units at each end of the row |
| guard | ptap | ptap or none |
| order | auto | the units left to right |
| centroid | on | off draws an order whose MSB branch is off the centroid |

| port | net |
|---|---|
| n1 | reference node, where Iref enters |
| b1, b2, ..., bB | branch ends, b1 the MSB's |
| bt | end of the terminating branch |
| vss | the ring, or the dummies' bar with guard none |

The vss port and the units' body follow resrow's rules.

### Placement

The units stand in one row as in resrow, with the dummies at both ends on vss. The two
units of each branch stand as mirror images about the centre of the row. The first units
of the branches fill the left part of the row, from the terminating branch's on the
outside in to the MSB's, and the second units fill the right part in the reverse order.
The series units fill the middle, s1 nearest the centre. An 8-bit divider reads

    t 8 7 6 5 4 3 2 1 s6 s4 s2 s1 s3 s5 s7 1 2 3 4 5 6 7 8 t

where sk is the series unit from nk to nk+1, k a unit of branch k and t one of the
terminating branch. Every 2R branch therefore has its centroid at the centre of the row,
and the active units as a whole are symmetric about it. The centroid of the MSB
branch's two units equals that of all other units, and a linear gradient along the row
leaves every 2R branch at its mean value. Such a gradient moves only the series units,
and s1, which stands in series with the whole rest of the divider seen from n1, is the
one nearest the centre.

`order` gives the units in the tokens above. Of a branch's two tokens the left one is
the unit on the node and the right one the unit on the end. An order must hold each sk
once and each branch twice. With `centroid on` an order that puts the MSB branch's
centroid off the other units' is refused, and the message gives the offset in um.
`centroid off` draws it, which the read-back tests use as a control.

### Wiring

Node nk has its heads above the row for odd k and below it for even k. The middle node
midk of branch k has its heads on the other side, and the end bk on the node's side, so
that every net has all its heads on one side of the row. Each net with two or more heads
runs on a metal2 track in a channel between the row and the ring, one channel above the
row and one below it. A head reaches its track by a metal1 strap 0.32 um wide and a via.
The tracks are 0.26 um wide at a pitch of 0.4 um, and nets whose spans do not overlap
share a track. An 8-bit divider has nine tracks above the row and eight below it.

Each port is labelled on a head pad of its net in metal1. Metal2 runs only in the
channels, so a block's wire in metal2 or above crosses the ring and drops onto a port's
pad through a via stack. The
inner nodes n2 to nB and the middle nodes mid1 to midB and midt are named by labels that
are no ports, on a head pad of each.

The returned dict adds the order drawn, the active unit count, the dummies, the ring and
the track counts above and below the row. Its subcircuit lists every unit as drawn, top
head first: XSk the series unit from nk, XNk and XEk the units of branch k on its node
and on its end, and XNT and XET those of the terminating branch. A schematic written the
same way, two units a 2R with its middle node, matches in LVS, which merges series
resistors on both sides alike.

### Matching intent

A divider's .match holds a group of kind r2r with the keys below. The rule takes every
unit of the cell.

| key | meaning |
|---|---|
| bits | B: the cell has 3B + 1 active units |
| dummies | dummy units at each end of every row |
| dummynet | the net of both heads of a dummy, vss |
| ring | ptap, ntap or none |
| reference | the node where Iref enters, n1 |
| msb | the MSB branch's end, b1 |

The rule reads units into rows by their heights, bottom up and each left to right. It
asks for `dummies` dummy units at both ends of every row and none inside, a closed ring
around all units, and one W and one L for all units. It finds the MSB branch from its
end: the one unit with a head on msb, and the one other unit on that unit's second net,
whose other head must lie on the reference. The centroid of these two units, weighted by
area, must lie within one grid step (0.005 um) of that of all other active units in x
and in y.

## PNP arrays

cirpave::pnp and cirpave::pnparray draw the vertical PNP sky130_fd_pr__pnp_05v5 for a
bandgap. Its emitter is p+ diffusion in an n-well that forms the base, and its
collector is the p substrate. The n-well is painted in Magic's pnp layer, which writes
NWELL with the PNP marker (PNPID, 82/44). A ring of ntap in the well is the base
contact, and ptap around the well reaches the collector. As in the kit's cells, the
device is drawn in the thin-oxide layers pdiff, nsd and psd with no thick-oxide marker.
Magic names the device by its emitter area, so the emitter is one of the kit's two
squares.

| w (um) | model | well side |
|---|---|---|
| 0.68 | sky130_fd_pr__pnp_05v5_W0p68L0p68 | 2.55 um |
| 3.40 | sky130_fd_pr__pnp_05v5_W3p40L3p40 | 5.27 um |

The dimensions follow the kit's cells sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 and
W3p40L3p40 in libs.ref/sky130_fd_pr/mag. The base ring stands 0.345 um from the emitter
and the well encloses it by 0.18 um. The ring is 0.41 um wide like every ring of the
library, where the kit's is 0.36 um. The well's side is therefore w + 1.87 um. The ptap
keeps 0.13 um from the well. The emitter's contacts stand 0.085 um in from its edge, so
that the local interconnect over the emitter encloses each by 0.08 um. The kit's cells
carry 12 base and 28 collector contacts, which its comments tie to the model. The rings
here carry as many contacts as fit, so base and collector resistance are somewhat lower
than the kit's.

cirpave::pnp draws one device in a ptap ring 1.01 um wide, with the ports e (metal1
on the emitter), b (metal1 on the base ring) and c (metal1 on the ptap ring). The tests
extract it to check the model name.

### cirpave::pnparray

cirpave::pnparray draws an n x n array of devices of one size. The unit device stands in
the centre and the N = n^2 - 1 others around it, so the N devices' centroid lies on the
unit. A 3 x 3 array gives 1:8, a 5 x 5 array 1:24. With `dummies` the array is
surrounded by that many rings of dummy devices, whose emitter and base are both on b.

| parameter | default | meaning |
|---|---|---|
| name | required | cell name |
| w | required | emitter width, 0.68 or 3.40 um |
| ratio | required | N: 8, 24, 48 or the like, one less than an odd square |
| dummies | 0 | rings of dummy devices around the array |
| unit | auto | the unit's place {column row} in the array from {0 0} at the lower left, auto the centre |
| centroid | on | off draws a unit off the centre |

A ratio that is not one less than an odd square of 3 or more is refused, since no
square array around the unit holds it. With `centroid on` a unit off the centre is
refused, and the message gives the N devices' centroid from the unit's in um.
`centroid off` draws it, which the read-back tests use as a control.

| port | layer | net |
|---|---|---|
| e1 | metal3 | the unit's emitter, labelled where its line meets the top of the ring |
| en | metal3 | the N devices' emitters, labelled on the left strap |
| b | metal1 | the bases and the dummies' emitters, labelled on the lower-left device's base ring |
| c | metal1 | the collectors, the ptap ring, labelled on its lower side |

Wells stand 1.27 um apart, the least n-well space (nwell.2a). A ptap strip 1.01 um wide
fills each space between wells at 0.13 um from both, and the ring around the array is
as wide, so every well sees the same collector tap on its four sides. The strips carry
contacts and local interconnect, the ring metal1 too. The base rings carry metal1 and
are joined in metal1 across the strips. Each active emitter reaches a metal2 row
through a via, one row for each row of the array, and the unit's row is broken on both
sides of it. A metal3 strap over the strip on each side of the active devices joins the
rows, and the unit's metal3 line runs up from its emitter to the top of the ring. A
dummy's emitter meets its base ring in metal1.

LVS keeps the dummies, since their collector lies on c and not on b, so a schematic
lists them as one device line with m, XD c b b. The returned dict adds the array side n,
the dummy rings, the unit's place and the device pitch. Its subcircuit lists XQ1 (the
unit), XQ2 with m = N and XD with m = the dummy count, each with collector, base and
emitter in the kit's order.

### Matching intent

A PNP array's .match holds a group of kind pnp with the keys below. The rule takes
every device of the cell.

| key | meaning |
|---|---|
| unit | the unit's emitter net, e1 |
| others | the N devices' emitter net, en |
| ratio | N, one less than an odd square of 3 or more |
| base | the base net, which the dummies' emitters take too |
| dummies | rings of dummy devices around the array |
| ring | the collector ring, ptap or none |

An emitter is p+ diffusion in an n-well under the PNP marker. The rule reads the
emitters into rows and columns, which must form a square of the side that ratio and
dummies give, with one device at each place and one W and one L for all emitters. An
emitter on unit counts as the unit, on others as one of the N, and on base as a dummy.
Exactly one unit and ratio others are asked for. Devices in the outer `dummies` rings
must be dummies and no device inside them may be one. Each emitter must stand in a
closed ntap ring of its own on the base net, and a ptap polygon must close around all
the base rings. The N devices' centroid, weighted by emitter area, must lie within one
grid step (0.005 um) of the unit's in x and in y.

## cirpave::guardring

A cell of one closed ring of tap diffusion with contacts, local interconnect and
metal1, whose inner edge is the box `around`. `type` is ptap or ntap, `width` is
0.41 um at least, and `net` names the port on the ring (vss for ptap and vdd for
ntap by default). An ntap ring's n-well covers the ring and everything inside it.

## Block assembly

A block is a cell of placed primitive cells joined by metal paths, with its ports
labelled on metal. Its script first draws each primitive it places with that
primitive's command, then makes the block's cell with cirpave::newcell and works in
it. cirpave::newcell empties the cell of paint, labels and instances, so the script can
run again in one Magic session. The commands below draw into the cell being edited and
make no cell of their own. A refused command draws nothing in that cell.

    cirpave::resistor name blk_unit w 0.69 l 2 guard ptap
    cirpave::newcell blk
    set r1 [cirpave::place cell blk_unit name r1 at {0 0}]
    set r2 [cirpave::place cell blk_unit name r2 at {3.47 0} orient rotated]
    cirpave::connect from [cirpave::lookup $r1 b] to {4.705 1.97} layer m2
    cirpave::via at {4.705 1.97} from m2 to m1
    cirpave::port name in layer m1 box [lrange [cirpave::lookup $r1 a] 2 end]

Here the second unit, turned by 180 degrees, stands 1 um right of the first. The path
climbs from the first unit's b to metal2 and comes down on the second unit's a, whose
centre is (4.705, 1.97).

### cirpave::place

place puts an instance of a drawn cell into the cell being edited, with the lower-left
corner of the instance's bounding box at `at`. It returns the instance's port labels
where they now lie in the block, one `{net layer x1 y1 x2 y2}` a label in port order,
with the layer as Magic names it (metal1, metal2, ...). Labels that are not ports are
left out. The bounding box stays at `at` in every orientation, so a cell of width w
placed sideways at x still spans x to x + w.

| parameter | default | meaning |
|---|---|---|
| cell | required | a cell drawn in this Magic run |
| name | required | instance name, a letter or _ followed by letters, digits and _ |
| at | required | x y of the lower-left corner |
| orient | normal | normal, sideways, upsidedown or rotated |

| orient | Magic command | the cell |
|---|---|---|
| normal | | as drawn |
| sideways | sideways | mirrored left to right |
| upsidedown | upsidedown | mirrored top to bottom |
| rotated | upsidedown, then sideways | turned by 180 degrees |

place refuses a cell that is not drawn or is empty, the cell being edited, and a name
already used in that cell, whose second instance it removes again.

`cirpave::lookup ports net` returns the one entry of the net in a list that place
returned. It refuses a net that is missing or has more than one label.

`cirpave::portx port` and `cirpave::porty port` give the centre of an entry's box on the
grid, and `cirpave::porton port x` the point at x on its centre line, refused where x
lies within 0.25 um of the box's end or past it, which leaves no room for a via's pads.
`cirpave::placed cell name x y width height` places a cell and returns its ports and its
box, and `cirpave::edgeport name layer x y` makes a port of 0.5 um square centred on x y.
The blocks' scripts share these.

### Paths and vias

cirpave::wire draws a path of horizontal and vertical segments through its points
`{x1 y1 x2 y2 ...}`. Each segment is a rectangle of the path's width, centred on the
segment, that runs on by half the width past both of its ends. Corners are therefore
filled, and the path ends square beyond its end points. wire returns the rectangles.

| parameter | default | meaning |
|---|---|---|
| layer | required | m1, m2, m3 or m4, or metal1 to metal4 |
| points | required | two or more points |
| width | the layer's least | on the 10 nm grid, so that the edges stay on the 5 nm grid |

The least widths and areas are those of the kit's Magic rules.

| layer | least width | least area |
|---|---|---|
| m1 | 0.14 um | 0.083 um2 |
| m2 | 0.14 um | 0.0676 um2 |
| m3 | 0.3 um | 0.24 um2 |
| m4 | 0.3 um | 0.24 um2 |

A path with a diagonal segment, a segment of no length, a point off the grid, an
unknown layer or a width under the least is refused before anything is drawn.

`cirpave::via at {x y} from m1 to m3` draws the cuts between two metals at a point,
one cut a level, with a metal pad on each layer, and returns each pad's rectangle by
layer. The cuts are Magic's contact types via, via2 and via3, drawn at the sizes the
kit's Magic rules give them. A pad runs past a cut by the enclosure that the rules ask
on two opposite sides, here the sides in x, and by the enclosure they ask all round.

| cut | size | metal below | metal above |
|---|---|---|---|
| via, m1 to m2 | 0.26 um | m1 0.03 um in x | m2 0.03 um in x |
| via2, m2 to m3 | 0.28 um | m2 0.045 um in x | m3 0.025 um all round |
| via3, m3 to m4 | 0.32 um | m3 0.03 um in x | m4 0.005 um all round |

Each pad alone meets its layer's least width and area, so a stack needs no path to be
clean. The pads on m3 and m4 grow to squares of 0.49 um for their least area.

`cirpave::connect from port to {x y} layer m2` draws an L path from the centre of a
port's box to a point, with the via stack at the port where the port's layer differs
from the path's. The port is an entry that place or cirpave::port returned. connect
returns the path's points. It puts no via at the far end, where the block drops one
with cirpave::via if the path meets a port on another layer.

| parameter | default | meaning |
|---|---|---|
| from | required | `{net layer x1 y1 x2 y2}` |
| to | required | x y of the far end |
| layer | required | the path's metal |
| width | the layer's least | as for wire |
| first | horizontal | the leg drawn from the port, horizontal or vertical |

### cirpave::port

port paints a box in its metal and labels it as a port of the block, as the primitives
label theirs with cirpave::pin, so the label always lies on metal. Ports are numbered
in the order they are made, which is their order on the block's subcircuit line. port
returns `{name layer x1 y1 x2 y2}` and refuses a second port of one name.

| parameter | default | meaning |
|---|---|---|
| name | required | net name of letters, digits, _ and brackets |
| layer | required | m1, m2, m3 or m4 |
| box | required | x1 y1 x2 y2 |
| class | inout | input, output, inout, bidirectional, tristate, feedthrough or default |
| use | signal | signal, analog, digital, power, ground, clock or default |

### cirpave::netlabel

netlabel names a net of the block that is no port. It paints a box in its metal and
labels it there, as port does, but the label carries no port number. A check that reads
the layout, such as the matching rule, finds an inner net of the block by this name.
netlabel takes name, layer and box as port does, returns `{name layer x1 y1 x2 y2}` and
refuses a port's name.

### Building blocks

A block lives in blocks/NAME/ as NAME.tcl, with its schematic NAME.spice and its
matching intent NAME.match beside it. `make` draws each block in one Magic run of
cirpave/draw.tcl into build/mag/NAME.mag and build/gds/NAME.gds, and `make blocks`
draws the blocks alone. The run saves the block and every cell under it in build/mag,
and the GDS holds them all. make stops when a block and a cell of cells/ share a name.
A block names the primitives it draws after itself, since a subcell named as a cell of
cells/ would overwrite that cell's build/mag/NAME.mag.

### Merged extraction

`make merged` runs tools/extract.tcl in Magic on each block that signoff simulates from
the project's own netlist, now the trim DAC alone. Magic extracts the flat block with its
wiring capacitance and writes one instance for each set of parallel fingers, with
m = N. cirpave::multiplied then adds mult = N to each such line, since the kit's fet and
pnp models divide their mismatch by mult. The netlist goes to build/merged/NAME.spice,
and the `extracted` key of the block in signoff/frontend.toml names it.

| input | meaning |
|---|---|
| CIRPAVE_CELL | the block |
| CIRPAVE_MAG | the folder of its layouts, build/mag |
| CIRPAVE_WORK | a folder for the .ext files, build/merged/NAME |
| CIRPAVE_NETLIST | the netlist written |

The run fails when the layout is missing, when a merged line cannot be read, and when
resistors are merged, since ngspice ignores m on the kit's resistor cells.

## Cells

The cells in cells/ are drawn by `make` and signed off in DRC, LVS and extraction by
`signoff run signoff/frontend.toml`.

| cell | what it is |
|---|---|
| dp_n1_w1p2l0p5 | NMOS pair at the least w, one row ABBA, four fingers a half |
| dp_n1_w2l0p5 | NMOS pair, one row ABBA, the least gate capacitance for a fast fold |
| dp_n1_w4l1 | NMOS pair, one row ABBA, longer gates for a lower offset |
| dp_n2_w2l0p5 | NMOS pair, two rows in common centroid |
| dp_n2_w4l1 | NMOS pair, two rows in common centroid |
| dp_p1_w2l0p5 | PMOS pair, one row ABBA |
| dp_p1_w4l1 | PMOS pair, one row ABBA |
| dp_p2_w2l1 | PMOS pair, two rows in common centroid, two dummies at each row end |
| dp_n1_w2l0p505 | NMOS pair, one row ABBA, l on an odd count of 5 nm steps |
| dps_n1_w4l1 | NMOS pair with split sources, one row ABBA, for the folder's trimmed pairs |
| dps_p2_w4l1 | PMOS pair with split sources, two rows in common centroid, two dummies at each strip end |
| dps_n1_w4l0p505 | NMOS pair with split sources, one row ABBA, l on an odd count of 5 nm steps |
| cm_n12_w2l1 | NMOS mirror 1:2 |
| cm_n112_w4l2 | NMOS mirror 1:1:2 |
| cm_p11_w2l1 | PMOS mirror 1:1 |
| cm_p112_w4l2 | PMOS mirror 1:1:2, two dummies at each row end |
| cm_p112_w4l2p345 | PMOS mirror 1:1:2, l on an odd count of 5 nm steps |
| res_w0p35l4 | one res_xhigh_po unit of the narrowest width |
| res_w5p73l8 | one res_xhigh_po unit of the reference ladder's width |
| resrow4_w5p73l8 | four units of w 5.73 l 8 in a row with end dummies |
| r2r4_w1p41l4 | 4-bit R-2R divider of units w 1.41 l 4, 29.65 um by 13.54 um |
| r2r8_w5p73l42 | 8-bit R-2R divider of the trim DAC's unit of 240.7 um2, w 5.73 l 42, 168.97 um by 54.74 um |
| pnp8_w0p68 | PNP array 1:8 of emitters w 0.68, 3 x 3, 12.47 um by 12.47 um |
| pnp8d_w3p40 | PNP array 1:8 of emitters w 3.40, 3 x 3 in a ring of 16 dummies, 33.71 um by 33.71 um |

## Blocks

The blocks in blocks/ are drawn by `make blocks` and signed off in DRC, LVS and
extraction by `signoff run signoff/frontend.toml`, each against its hand-written
schematic.

### folder

The folder is the fold-by-3 amplifier of the front end, blocks/folder/folder.spice. Its
layout is drawn only from the primitives below, each named after the block and each with
its own ptap ring.

| cell | command | placed as |
|---|---|---|
| folder_pair | diffpair w 5 l 0.5 `{AA BB BB AA}`, source split | pair1, pair2, pair3, follower |
| folder_cas | diffpair w 4 l 0.5 `{AA BB BB AA}`, source split | cascode |
| folder_tail | mirror w 24 l 12 ratio `{1 1}` unit 2, diode 0 | tail1, tail3 |
| folder_tailb | mirror w 24 l 12 ratio `{1 2 2}`, diode 1 | tail2, the bias diode with pair 2's tails |
| folder_sink | mirror w 4 l 1 ratio `{1 1}` unit 2, diode 0 | sink |
| folder_rs | resistor w 5.73 l 4.9 | rs1, rs2, rs3 |
| folder_load | resrow w 5.73 l 18.5 n 2, one dummy at each end | load |

Every instance stands as drawn, and neighbouring rings keep at least 3 um apart. The
three pairs stand side by side in one row along the lower edge, pair 1 on the left, with
the cascodes at the row's right end. Each pair's Rs stands over it, above the channel
that holds fp and fn. The tails stand over the Rs in three rows of their own, tail2
lowest, then tail3, then tail1, all ending on one line on the right. The followers stand
over the cascodes and the loads over the followers, in a column on the tails' right,
with the sinks on the followers' right.

| row, bottom up | instances |
|---|---|
| 1 | pair1, pair2, pair3, cascode |
| 2 | rs1, rs2, rs3, follower, sink |
| 3 | tail2, load |
| 4 | tail3 |
| 5 | tail1 |

Metal3 runs up and down and metal4 across, so the wiring crosses every cell, whose own
metal ends at metal2. Each pair's sources run on two straight metal3 paths from their
ports on the lower edge up through the pair's sa and sb rails and its Rs to its tail's
rails. The sources of pairs 1 and 3 pass over tail2 on the way, and pair 1's over tail3
too. Each reference gate rail lies at the pair's lower side, so vr1, vr2 and vr3 reach
the lower edge on 3.2 um of metal3. vin runs on a metal4 bus along the lower edge and
rises to each pair's gate rail on both sides of the pair's centre.

fp and fn run on metal4 over the row of pairs, fn 3.8 um above fp. vin stays under the
row and meets them only where its rises cross the pairs' drain rails. Each pair's drains
reach them on metal3 drops that are mirror images about the pair's centre. Pair 2's
drains are crossed, so fp reaches two da rails and one db rail, and fn the reverse. The
drops onto the cascodes' sources stand 4.975 um on either side of the column's centre,
the distance that gives both nets a drawn length of 82.31 um. The script stops with an
error when the two lengths differ.

op and on run straight up from the cascodes' drains through the followers' gate rails to
the loads' lower heads. op takes the followers' B gate, whose rail spans the two middle
tokens only, and on the A gate, whose rail spans the row. The middle tap has the least
bandwidth, and it moves most with the capacitance on op (doc/datasheet.md). The followers' sources reach the sinks' drains in metal2
across the gap between them.

Every ring reaches vss through metal1 bridges across the gaps between rings. Each
mirror's source rail meets its ring in metal2 at both ends. vdd rises from the lower
edge through the column to the cascodes' gates, the followers' drains and the loads'
upper heads, which are joined in metal1. ibias joins the tails' gates on a metal3 path
up to the upper edge, and reaches the sinks' gate by metal4 over the loads and metal3
down on their right.

The ports are labelled on metal at the block's edge, in the order of the subcircuit
line. The inner nets fp, fn, op and on carry net labels for the matching rule.

| port | metal | edge |
|---|---|---|
| vdd | metal3, under the column | bottom |
| vss | metal1, on tail2's ring | left |
| vin | metal4 | left |
| vr1, vr2, vr3 | metal3, under each pair's centre | bottom |
| outp, outn | metal3, at the sinks' drain rails | right |
| ibias | metal3 | top |
| ip1, in1, ip2, in2, ip3, in3 | metal3, under each pair's sources | bottom |

The block is 190.845 um wide and 114.86 um high, 21,920 um2 in Magic's bounding box, as
`make blocks` draws it at commit 4b0b90e.
Its width is set by tail2 and the sinks, and its height by the row of pairs and the three
rows of tails.

### bandgap

The bandgap gives the front end its reference voltage, blocks/bandgap/bandgap.spice
(doc/bandgap.md). Its layout is drawn only from the primitives below, each named after
the block and each with its own ring.

| cell | command | placed as |
|---|---|---|
| bandgap_core | mirror pfet w 8 l 16 ratio `{1 1 1 1}` pattern `{RR BB AA CC}`, diode 0 | core: P3, P2, P1, P4 on d3, ya, xa, vn |
| bandgap_casc | mirror pfet w 10 l 4 ratio `{1 1}` pattern `{RR AA}`, diode 0 | casc: P3's cascode, both devices from d3 to vbg |
| bandgap_load | mirror pfet w 1.32 l 10.56 ratio `{1 1}` pattern `{RR AA}`, diode 1 | load, the op-amp's |
| bandgap_pair | diffpair nfet w 10 l 2 `{AA BB BB AA}` | pair, the op-amp's |
| bandgap_tail | diffpair nfet w 2 l 4 `{AA BB}`, centroid off, source split | tail and its diode |
| bandgap_enp | mirror pfet w 1.32 l 1 ratio `{1 1}` pattern `{RR AA}`, diode 0 | enp: Pen and the inverter's PMOS |
| bandgap_small | diffpair nfet w 1.2 l 1 `{AA BB}`, centroid off | enn, detect, kick |
| bandgap_pull | diffpair pfet w 1.64 l 10 `{AA BB}`, centroid off, source split | pull, the start-up's pull-up |
| bandgap_pnp | pnparray w 3.40 ratio 8 dummies 1 | pnp |
| bandgap_rk | resrow w 2.85 l 20.64 n 16, one dummy at each end | rk: R2 and R1 |
| bandgap_shift | diffpair nfet w 10 l 4 `{AA BB BB AA}`, source split | shift: the level shifts DA and DB |
| bandgap_rt | resistor w 1.41 l 30 | rt |

| row, bottom up | instances |
|---|---|
| 1 | rk, shift, pnp, rt |
| 2 | pair, tail, enn, detect, kick, casc |
| 3 | load, enp, pull |
| 4 | core |

Each row stands on the tallest cell below it with a channel of about 10 um under
rows 2 and 3, so that a larger PNP array moves the rows up and Rt to the right.
Metal3 runs up and down and metal4 across. The mirror's drain rails span the top row,
and each net drops from its rail on metal3 at its own x: d3 to the cascode's source,
xa and ya through the pair's gate rails to the lowest channel, vn to the tail. In the
lowest channel seven metal4 tracks join the resistors' heads, the level shifts' rails,
the unit's emitter strap, which runs up out of the array, the eight's strap, which runs
up over the array's upper rows, and r2_7, R2's middle, to the cascode's gate. R2's
units are joined head to head in metal1, and the step over R1 is metal2, from whose
middle r2_7 climbs. vbg runs on a metal4 line under the PMOS row from the cascode's
drains to the vbg switch, the start-up and the left edge, where it meets R2's head
through a metal2 step and runs up to the port. The cascode's ring, and with it its
n-well, is tied to its source d3, not to vdd. The start-up's cells and wiring are
drawn by one proc, bandgap::startup, which the fault startup_removed takes out.

The ports, in the order of the subcircuit line: vdd on the mirror's ring (metal1), vss
on rk's ring (metal1, bottom edge), en on metal4 at the right edge, vbg on metal3 at
the top edge. The inner nets vg, dn, xa, ya, x, y, e8, vn, tail and d3 carry net
labels for the benches' starting state, r1_1 for the matching rule and r2_7 for the
cascode's gate. The block is 170.18 um wide and 90.0 um high in Magic's bounding box,
as `make blocks` draws it at commit f928f64, the same as before the level shifts and
the cascode, and signoff's bandgap.area_um2 reads 15,365 um2.

### trimdac

The trim DAC is the 8-bit inverse R-2R current divider with regulated outputs of
blocks/trimdac/trimdac.spice. Its layout is drawn only from the primitives below, each
named after the block and each with its own ring. The sizes stand in variables at the
top of blocks/trimdac/trimdac.tcl, and the placement follows the cells' sizes.

| cell | command | placed as |
|---|---|---|
| trimdac_r2r | r2r w 5.73 l 80 bits 8 | divider |
| trimdac_s1 | diffpair pfet w 8 l 0.5, four rows of eight tokens | switch1 |
| trimdac_s2 | diffpair pfet w 8 l 0.5, four rows of four tokens | switch2 |
| trimdac_s3 | diffpair pfet w 8 l 0.5, two rows of four tokens | switch3 |
| trimdac_s4 | diffpair pfet w 8 l 0.5 `{AA BB / BB AA}` | switch4 |
| trimdac_s5 | diffpair pfet w 8 l 0.5 `{AA BB}`, centroid off | switch5 to switch8 |
| trimdac_cas | diffpair pfet w 20 l 4 `{AA BB BB AA AA BB BB AA}`, source split | cascode |
| trimdac_boost | diffpair pfet w 24 l 16 `{AA BB BB AA AA BB BB AA}` | booster |
| trimdac_cap | diffpair pfet w 20 l 20 `{AA BB}`, centroid off | gatecaps |
| trimdac_sink | mirror nfet w 2 l 20 ratio `{1 1 1}` unit 2 `{RR AA BB BB AA RR}`, diode 1 | sinks |
| trimdac_invn | diffpair nfet w 1.2 l 0.5 `{AA BB}`, centroid off | nand1 to nand4 |
| trimdac_invp | diffpair pfet w 2 l 0.5 `{AA BB}`, centroid off | pand1 to pand4 |

Switch pair k has its common source on the branch end bk. Its A half, gate dkb and drain
sp, steers the branch to sp, and its B half, gate dk and drain sn, to sn. The patterns
of switches 1 to 4 put the halves in common centroid. Switches 5 to 8 have one token a
half, which no pattern can centre. Inverter pair j holds the inverters of bits 2j - 1
in A and 2j in B, the nfet pair's common source on vss and the pfet pair's on vdd. The
gate capacitors XMP and XMN are one pfet pair, A's gate on gp and B's on gn, whose common
source and both drains the block ties to the ring on vdd.

A token is two fingers, so each inverter is one token, as the schematic draws it. The
sinks have two tokens a device in the order R A B B A R, which puts the centroids of R,
A and B on one point, with the diode around the two outputs. The boosters have four
tokens a half in the order A B B A A B B A, common-centroid in one row. The gate capacitors have one token a half, side by side. The matching
rule has no group for them, since it tells a pair's halves apart by their drain or
source nets, and both halves have these on vdd.

The cascodes, the gate capacitors and the boosters stand in one row each. In two rows
their fingers in the middle would lie more than 15 um from the ring's n-tap (LU.3), and
for the same rule a finger is at most 24 um wide: boosters of w 32 failed it.

| row, bottom up | instances |
|---|---|
| 1 | divider |
| 2 | nand1 to nand4 under pand1 to pand4, switch8, switch7, switch6, switch5, switch1, switch2, switch3, switch4 |
| 3 | cascode, gatecaps |
| 4 | booster |
| 5 | sinks |

The divider stands along the lower edge. Switch 1 is centred on b1's head, switches 2 to
4 stand on its right and switches 5 to 8 on its left, 3 um apart ring to ring, so that
the larger a branch's current the nearer its switch stands to its head. The inverters
stand in four columns on the left of switch 8. The cascodes are centred on switch 1 and
the gate capacitors stand 3 um on their right. The boosters and the sinks stand against
the spine.

Metal3 runs up and down, metal2 and metal4 across. A channel over the divider carries
b1 to b8 in metal4 and the bits in metal2, which run on to the left edge as the ports
d1 to d8. The branch ends rise in metal3 from the divider's heads, the even ones over the
divider from its lower heads. Each switch reaches its tracks from the ends of its source
and gate straps, a pair of several rows from both source straps. bt rises from its head
through a gap in the switch row to sn.

A channel over the switches carries sn and sp in metal4 1.6 um wide over one span, sp
4 um over sn. Each switch's two drains therefore rise equally far, A's to sp and B's to
sn. The drain paths of switches 1 and 2 run on straight up into the cascodes' source
rails, so that the two largest currents take the shortest paths, alike for sp and sn.
The boosters' gates take sp and sn on metal3 paths beside those of switch 1. gp and gn
run in a channel between the cascodes and the boosters, which the sinks' drains reach
over the boosters. The gate capacitors' gates reach the channel on metal3 paths over the
left ends of their rails, A's from the rail above the row and B's from the rail below,
across the cell. A's path is 1.7 um long and B's 23.4 um. In the netlist of `signoff
extract signoff/frontend.toml trimdac`, with boosters of w 24, the wiring capacitance
on gp sums to 234.9 fF and on gn to 233.4 fF, 46.5 fF of each between the two. The
cascodes' drains rise to
the upper edge as outp and outn, and the sinks' gate as ibias. iref runs from n1's head
down over the divider to the lower edge.

The paths that carry the currents of switches 1 and 2 are wide and land on grids of
vias. By hand, with the sheet and contact resistances of the kit's Magic rules, the
block's own metal in series with switch 1 comes to about 3.5 ohm, 35 uV at its 10 uA.

| part of b1's and sp's paths | ohm |
|---|---|
| b1's head, 8 stacks of via and via2 | 0.99 |
| b1's metal3 path, 2.9 um wide and 14.9 um long, and 8 via3 | 0.67 |
| to both source straps in parallel, each 7.5 um of metal4, 4 via3 and 7.5 um of metal3 1.3 um wide | 0.67 |
| A's drain strap to sp, 9 um of metal3 1.3 um wide and 4 via3 | 1.18 |

vss runs on a metal1 spine 1 um wide up the left edge, with metal1 bridges to the divider's ring,
along the nfet pairs' rings, and to the sinks' ring. The n-well rings are joined in
metal1 across the gaps, the switch row's to the cascodes', the cascodes' to the gate
capacitors' and to the boosters'. The inner nets sp, sn, gp, gn, b1 to b8 and d1b to
d8b carry net labels for the matching rule and for LVS. The extracted netlist keeps
their names, and the benches probe sp and sn by them.

| port | metal | edge |
|---|---|---|
| vdd | metal1, on switch 4's ring | right |
| vss | metal1, on the spine | left |
| iref | metal3, under n1's head | bottom |
| outp, outn | metal3, over the cascodes' drain rails | top |
| d1 to d8 | metal2 | left |
| ibias | metal3, over the sinks' gate rail | top |

The block is 299.99 um wide and 211.02 um high, 63,303 um2 in Magic's bounding box, as
`make blocks` draws it with boosters of w 24. Its width is set by the boosters' row, 16
fingers and two dummies at l 16, and by the sinks' row, 286.17 um wide, since a mirror
is drawn in one row only. Its height is set by the five rows, of which the switch row is
as high as switches 1 and 2. The region on the right of the divider and the switch row,
125 um by 150 um, holds no cell, nor does the region on the left of the cascodes over
the inverters and switches 5 to 8.

### Matching intent in a block

In a block several groups share nets: pairs 1 and 3 share their drains fp and fn and
A's gate vin. A group of blocks/NAME/NAME.match with `pick = "nets"` is therefore
picked out by its stated nets. A pair or mirror is the diffusion strips that hold at
least one finger with its drain, gate and source on one device's stated nets, with every
other gate on those strips. A resistor group names the head nets of its active units in
`heads`, and is the units inside the least ring hole around those units. With split
sources the halves of a pair may share a gate net, as cascodes do, or a drain net, as
followers do, and each half may have its gate on its own drain, as the bandgap's
diode-connected level shifts do. The rule names a block's nets by the block's own labels only, so a
subcell's port labels name no net.

