// SKY130 template rules
#pragma once

// Figures are nm and come from the kit's rule manual (periphery rules) and from
// Magic's sky130A tech file where that is stricter.
namespace tavel::tech {

// Cell frame
inline constexpr int kCellHeight = 2720;
inline constexpr int kSite = 460;
inline constexpr int kRailHalfWidth = 240;      // met1 rails 0.48 um wide
inline constexpr int kLiRailHalfWidth = 85;     // li1 under each rail
inline constexpr int kPinGridX0 = 230, kPinGridDx = 460;
inline constexpr int kPinGridY0 = 170, kPinGridDy = 340;

// Wells, implants and markers
inline constexpr int kNwellBottom = 1305, kNwellTop = 2910, kNwellOverhang = 190;
inline constexpr int kNsdmBottom = -190, kNsdmTop = 1015;
inline constexpr int kPsdmBottom = 1355, kPsdmTop = 2910;
inline constexpr int kHvtpBottom = 1250, kHvtpTop = 2720;
inline constexpr int kNpcEdgeBottom = 975, kNpcEdgeTop = 1345;  // the kit's own band
inline constexpr int kNpcEdgeLength = 280;      // past npc.2 from any kit band
inline constexpr int kNpcMin = 270;             // npc.1, npc.2
inline constexpr int kNpcPolyLiconEnclosure = 100;
inline constexpr int kNpcDiffLiconSpace = 90;   // licon.4
inline constexpr int kNpcGateSpace = 90;        // npc.4

// Devices
inline constexpr int kGateLength = 150;
inline constexpr int kNdiffBottom = 235;
inline constexpr int kPdiffTop = 2485;
inline constexpr int kPolyEndcap = 130;         // poly.8
inline constexpr int kPolyToDiff = 75;          // poly.4
inline constexpr int kDiffBeyondPoly = 250;     // poly.7
inline constexpr int kPolySpace = 210;          // poly.2

// Contacts
inline constexpr int kLicon = 170;              // licon.1
inline constexpr int kLiconSpace = 170;         // licon.2
inline constexpr int kLiconToGate = 55;         // licon.11
inline constexpr int kDiffLiconEnclosure = 40;  // licon.5a
inline constexpr int kDiffLiconEnd = 60;        // licon.5c
inline constexpr int kPolyLiconEnclosure = 50;  // licon.8
inline constexpr int kPolyLiconEnd = 80;        // licon.8a
inline constexpr int kPolyLiconToDiff = 190;    // licon.14
inline constexpr int kPolyLiconToPdiff = 235;   // licon.9 + psdm.5a in Magic's deck
inline constexpr int kNContactY = 420;
// A pfet contact stops at its second row, so that its li1 leaves the channel
// rows at 1.53 um and below free under a wide pfet
inline constexpr int kPContactY[] = {2300, 1960};
inline constexpr int kDiffSpace = 270;          // difftap.3

// Local interconnect and metal 1
inline constexpr int kLiWidth = 170;            // li.1
inline constexpr int kLiSpace = 170;            // li.3
inline constexpr int kLiLiconEnd = 80;          // li.5
inline constexpr int kMcon = 170;               // ct.1
inline constexpr int kMconSpace = 190;          // ct.2
inline constexpr int kMet1Width = 140;          // m1.1
inline constexpr int kMet1Space = 140;          // m1.2
// A via's met1 pad is 350 x 240 nm, so that a pad on its own meets m1.6 (0.083 um2)
inline constexpr int kMet1McnEnclosure = 90;    // m1.5, taken along the met1 rows
inline constexpr int kMet1McnSide = 35;         // m1.4, across the rows
inline constexpr int kPinPadHalfX = 145;        // met1 of the kit's L1M1_PR via
inline constexpr int kPinPadHalfY = 115;

// Routing grid
inline constexpr int kHalfPitch = 215;
// Channel rows sit on the hd pin grid. Poly contacts of neighbouring gates need
// 470 nm between rows (poly.2 across the pads), so they get rows of their own.
inline constexpr int kChannelRows[] = {850, 1190, 1530, 1870};
inline constexpr int kPolyContactRows[] = {945, 1190, 1415, 1660};
// met1 rows on the same hd grid as the li1 rows, so that a via's li1 square is
// an li1 node and its pad leaves m1.2 to the next row (340 - 120 - 70 = 150)
inline constexpr int kMet1Rows[] = {510, 850, 1190, 1530, 1870, 2210};

// Edge keep-outs: half of each spacing, so any two cells abut in any flip
inline constexpr int kDiffEdge = 135, kPolyEdge = 105, kLiEdge = 85, kMet1Edge = 70;

}  // namespace tavel::tech
