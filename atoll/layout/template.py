"""Row template"""

from dataclasses import dataclass, field

from .. import kit as kitmodule

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    steps = value / GRID
    return round((int(steps) + (1 if steps - int(steps) > 1e-6 else 0)) * GRID, 4)


@dataclass
class Template:
    kit: object
    tracks: int = 12
    rail_width: float = 0.44
    n_bottom: float = 0.58
    n_width_max: float = 1.0
    gap: float = 0.0
    p_width_max: float = 1.5
    n_at_gap: bool = True
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        r = self.kit.rule
        m1 = self.kit.tracks["Metal1"]
        m2 = self.kit.tracks["Metal2"]

        # Size the row from the routing pitches
        self.m1_pitch = m1["pitch"]
        self.m2_pitch = m2["pitch"]
        self.m2_offset = snap(self.m2_pitch / 2)
        self.height = snap(self.tracks * self.m1_pitch)
        self.site_width = self.m2_pitch

        # Rule values used by the generator
        self.act_space = r("Act_b")
        self.act_width = r("Act_a")
        self.act_extension = r("Act_c")
        self.gate_space = r("Gat_b")
        self.gate_to_act = r("Gat_d")
        self.gate_ext = r("Gat_c")
        self.cont = r("Cnt_a")
        self.cont_space = r("Cnt_b")
        self.cont_in_act = r("Cnt_c_digibnd")
        self.cont_in_act_tie = r("Cnt_c")
        self.cont_in_poly = r("Cnt_d")
        self.cont_poly_to_act = r("Cnt_e")
        self.cont_to_gate = r("Cnt_f")
        self.psd_to_ncont = r("Cnt_g1")
        self.psd_over_pcont = r("Cnt_g2")
        self.m1_width_min = r("M1_a")
        self.m1_space = r("M1_b")
        self.m1_area = r("M1_d")
        self.m1_endcap = r("M1_c1")
        self.m1_wide_space = r("M1_e")
        self.via1 = r("V1_a")
        self.via1_space = r("V1_b")
        self.via1_in_m1 = r("V1_c")
        self.via1_in_m1_end = r("V1_c1")
        self.m2_width_min = r("Mn_a")
        self.m2_space = r("Mn_b")
        self.m2_area = r("Mn_d")
        self.via1_in_m2 = r("Mn_c")
        self.psd_enclose = r("pSD_i1")
        self.psd_space = r("pSD_j1")
        self.psd_tie_enclose = r("pSD_c1")
        self.nwell_enclose = r("NW_c")
        self.nwell_space = r("NW_d")
        self.tgo_enclose = r("TGO_a")
        self.gate_uncontacted = r("Gat_b1")

        # Gate lengths rated for 3.3 V
        self.length = {"n": 0.60, "p": 0.50}

        # Wire widths: pins need a Via1 pad
        self.wire = snap_up(self.via1 + 2 * self.via1_in_m1)
        self.wire = max(self.wire, 0.21)
        self.pad_long = snap_up(self.via1 + 2 * self.via1_in_m1_end)
        self.m2_wire = max(snap_up(self.via1 + 2 * self.via1_in_m2), self.m2_width_min)
        # The kit lists no Metal2 end-cap value, so the Metal1 one is used
        self.m2_pad_long = snap_up(self.via1 + 2 * self.via1_in_m1_end)

        # Diffusion bands
        # The P diffusions start at the gap. With n_at_gap the N diffusions end against it, as
        # close as the implant edge between them allows, so that a gate crosses as little field as
        # it can: gate poly over field adds to the input's wiring. Without it they start at the
        # bottom of their band, and the extra tracks of a taller row lie between the diffusions,
        # where wires cross the cell.
        self.gap = self.gap or snap(self.psd_enclose + self.psd_space)
        self.p_bottom = snap(self.n_bottom + self.n_width_max + self.gap + (self.tracks - 11) * self.m1_pitch)
        self.n_top = snap(self.p_bottom - self.gap)
        self.p_top_max = snap(self.p_bottom + self.p_width_max)

        # Well, implant and marker edges
        self.nwell_bottom = snap(self.p_bottom - self.psd_enclose)
        self.nwell_top = snap(self.height + self.m1_pitch)
        self.psd_bottom = self.nwell_bottom
        self.psd_top = snap(self.p_top_max + self.psd_enclose)
        self.tgo_margin = self.m1_pitch

        # Gate contacts sit on the Metal1 track above the middle of the gap
        middle = (self.band("n")[1] + self.p_bottom) / 2
        self.gate_track = min(k for k in range(self.tracks) if k * self.m1_pitch >= middle - 1e-9)
        self.gate_contact_y = snap(self.gate_track * self.m1_pitch)
        self.poly_pad = snap_up(self.cont + 2 * self.cont_in_poly)
        self.poly_strip = self.poly_pad

        # Contacted and uncontacted gate pitches
        self.contacted = {
            s: snap_up(self.length[s] + 2 * self.cont_to_gate + self.cont) for s in "np"
        }
        self.uncontacted = {s: snap_up(self.length[s] + self.gate_uncontacted) for s in "np"}

    def band(self, side):
        """Lowest bottom and highest top of a diffusion band: the span of its widest diffusion."""
        return self.span(side, self.n_width_max if side == "n" else self.p_width_max)

    def span(self, side, width):
        """Bottom and top of a diffusion of this width: P starts at the gap, N ends at it or else
        starts at the bottom of its band."""
        if side == "n" and self.n_at_gap:
            return snap(self.n_top - width), self.n_top
        if side == "n":
            return self.n_bottom, snap(self.n_bottom + width)
        return self.p_bottom, snap(self.p_bottom + width)

    def track_y(self, k):
        return snap(k * self.m1_pitch)

    def m2_tracks(self, width):
        """x of every Metal2 track inside a cell of this width."""
        xs = []
        x = self.m2_offset
        while x < width - 1e-9:
            xs.append(snap(x))
            x += self.m2_pitch
        return xs

    def contact_tracks(self, side, width):
        """Tracks whose contact fits inside a diffusion of this width."""
        bottom, top = self.span(side, width)
        half = self.cont / 2
        found = []
        for k in range(1, self.tracks):
            y = self.track_y(k)
            if y - half >= bottom + self.cont_in_act - 1e-9 and y + half <= top - self.cont_in_act + 1e-9:
                found.append(k)
        return found

    def describe(self):
        """Every template value with the rule that sets it."""
        return [
            ("Row height", self.height, f"{self.tracks} Metal1 tracks at {self.m1_pitch} um"),
            ("Site width", self.site_width, "Metal2 pitch"),
            ("Metal1 track pitch", self.m1_pitch, "technology LEF, Metal1 PITCH"),
            ("Metal2 track pitch", self.m2_pitch, "technology LEF, Metal2 PITCH"),
            ("Metal2 track offset", self.m2_offset, "half the Metal2 pitch, so a pin sits mid-site"),
            ("Rail width", self.rail_width, "the flow's Metal1 follow-pin width"),
            ("N diffusion bottom, least", self.n_bottom, "pSD.j1 against the tap implant of the mirrored row"),
            ("N diffusion width, most", self.n_width_max, "template choice"),
            ("N top against the gap", self.n_top, "the gap below the P diffusion"),
            ("N/P diffusion gap", self.gap, "pSD.i1 plus pSD.j1"),
            ("P diffusion bottom", self.p_bottom,
             "least N bottom, widest N, the gap, and one Metal1 pitch for each track over 11"),
            ("P diffusion width, most", self.p_width_max, "template choice"),
            ("NWell bottom", self.nwell_bottom, "pSD.i1 below the P diffusion"),
            ("NWell top", self.nwell_top, "one Metal1 pitch above the cell edge"),
            ("pSD bottom", self.psd_bottom, "the NWell edge"),
            ("pSD top", self.psd_top, "pSD.i1 above the highest P diffusion"),
            ("ThickGateOx margin", self.tgo_margin, "past top and bottom of the cell"),
            ("Gate contact height", self.gate_contact_y, "first Metal1 track above the middle of the gap"),
            ("Gate strip across the gap", self.poly_strip, "the gate contact's poly pad, Cnt.a plus Cnt.d on each side"),
            ("Wire width", self.wire, "Via1 plus V1.c on each side, at least 0.21 um for pins"),
            ("Contacted gate pitch, N", self.contacted["n"], "L plus Cnt.f on each side plus Cnt.a"),
            ("Contacted gate pitch, P", self.contacted["p"], "L plus Cnt.f on each side plus Cnt.a"),
            ("Uncontacted gate pitch, N", self.uncontacted["n"], "L plus Gat.b1"),
            ("Uncontacted gate pitch, P", self.uncontacted["p"], "L plus Gat.b1"),
        ]


def make(tracks=12, kit=None):
    return Template(kit=kit or kitmodule.load(), tracks=tracks)


def main():
    for item, value, source in make().describe():
        print(f"{item:28} {value:6.2f} um  {source}")


if __name__ == "__main__":
    main()
