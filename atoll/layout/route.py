"""Cell routing on Metal1 and Metal2 tracks"""

import heapq
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..netlist import SUPPLIES
from .template import snap

SEED = 1
TIME_LIMIT = 5.0
MAZE_ROUNDS = 60
MARGIN_UM = 1.5
NEAR_UM = 0.6
COUPLING = 60


class RouteError(Exception):
    def __init__(self, message, open_nets=()):
        super().__init__(message)
        self.open_nets = list(open_nets)


@dataclass
class Grid:
    xs: list
    m2: set
    tracks: int
    width: float


@dataclass
class Terminal:
    net: str
    nodes: list  # Metal1 nodes as ("m1", column, track)
    fixed: bool = False
    kind: str = ""
    contacts: list = field(default_factory=list)


@dataclass
class Routing:
    nets: dict = field(default_factory=dict)
    contacts: dict = field(default_factory=dict)
    gates: set = field(default_factory=set)
    pins: dict = field(default_factory=dict)
    grid: Grid = None
    status: str = ""
    seconds: float = 0.0


def build_grid(geometry, template):
    """Columns at every gate, contact and Metal2 track."""
    xs = {snap(x) for x, _ in geometry.gates}
    xs.update(snap(r.x) for r in geometry.regions if r.contacted)
    m2 = set(template.m2_tracks(geometry.width))
    xs.update(m2)
    return Grid(xs=sorted(xs), m2=m2, tracks=template.tracks, width=geometry.width)


def terminals(geometry, template, grid):
    """The Metal1 nodes that each gate and contacted diffusion offers."""
    t = template
    column = {x: i for i, x in enumerate(grid.xs)}
    found = []
    for x, sides in geometry.gates:
        (net,) = {net for net, _, _ in sides.values()}
        found.append(Terminal(net, [("m1", column[snap(x)], t.gate_track)], fixed=True, kind="gate"))
    for region in geometry.regions:
        if not region.contacted:
            continue
        tracks = t.contact_tracks(region.side, region.width)
        if not tracks:
            raise RouteError(f"a {region.side} diffusion of width {region.width} um holds no contact")
        nodes = [("m1", column[snap(region.x)], k) for k in tracks]
        found.append(Terminal(region.net, nodes, kind="diffusion", contacts=list(nodes)))
    return found


class Problem:
    """The routing graph of one cell, its terminals and its spacing clashes."""

    def __init__(self, cell, geometry, template, ports):
        t = template
        self.cell = cell
        self.t = t
        self.grid = grid = build_grid(geometry, template)
        self.top = top = grid.tracks
        ncol = len(grid.xs)
        self.ports = [p for p in ports if p not in SUPPLIES]

        # Terminals, with the rails as roots of the supplies
        self.terms = {}
        for term in terminals(geometry, template, grid):
            if term.net in SUPPLIES:
                # Supplies run straight to their rail from the contact nearest it
                if term.net == "VSS":
                    _, c, k = min(term.nodes, key=lambda n: n[2])
                    term.nodes = [("m1", c, j) for j in range(1, k + 1)]
                else:
                    _, c, k = max(term.nodes, key=lambda n: n[2])
                    term.nodes = [("m1", c, j) for j in range(k, top)]
                term.fixed = True
            self.terms.setdefault(term.net, []).append(term)
        for net, track in (("VSS", 0), ("VDD", top)):
            if net in self.terms:
                rail = Terminal(net, [("m1", c, track) for c in range(ncol)], fixed=True, kind="rail")
                self.terms[net].insert(0, rail)
        for port in self.ports:
            if not self.terms.get(port):
                raise RouteError(f"{cell}: port {port} reaches no device", [port])
        self.nets = sorted(self.terms)

        # Inputs reach only gates, outputs reach diffusion
        kinds = {net: {term.kind for term in self.terms[net]} for net in self.ports}
        inputs = [net for net in self.ports if kinds[net] == {"gate"}]
        outputs = [net for net in self.ports if "diffusion" in kinds[net]]
        self.facing = [(a, b) for a in inputs for b in outputs]

        # Nodes and edges with their costs
        self.m2_cols = [c for c in range(ncol) if grid.xs[c] in grid.m2]
        self.nodes = [("m1", c, k) for c in range(ncol) for k in range(top + 1)]
        self.nodes += [("m2", c, k) for c in self.m2_cols for k in range(1, top)]
        self.edges = []
        for k in range(1, top):
            for c in range(ncol - 1):
                length = grid.xs[c + 1] - grid.xs[c]
                self.edges.append(("m1h", ("m1", c, k), ("m1", c + 1, k), max(1, round(100 * length))))
        for c in range(ncol):
            for k in range(top):
                self.edges.append(("m1v", ("m1", c, k), ("m1", c, k + 1), round(100 * t.m1_pitch)))
        for c in self.m2_cols:
            for k in range(1, top - 1):
                self.edges.append(("m2", ("m2", c, k), ("m2", c, k + 1), round(200 * t.m1_pitch)))
            for k in range(1, top):
                self.edges.append(("via", ("m1", c, k), ("m2", c, k), 80))
        self.adjacent = {node: [] for node in self.nodes}
        for index, (_, a, b, _) in enumerate(self.edges):
            self.adjacent[a].append((b, index))
            self.adjacent[b].append((a, index))

        # Nodes too close for two nets: same track, nearer than a pad plus the spacing
        reach = t.pad_long + t.m1_space - 1e-6
        self.clash = {node: [] for node in self.nodes}
        for k in range(1, top):
            for c in range(ncol):
                for d in range(c + 1, ncol):
                    if grid.xs[d] - grid.xs[c] >= reach:
                        break
                    self.clash[("m1", c, k)].append(("m1", d, k))
                    self.clash[("m1", d, k)].append(("m1", c, k))
        for c in self.m2_cols:
            for k in range(1, top - 1):
                self.clash[("m2", c, k)].append(("m2", c, k + 1))
                self.clash[("m2", c, k + 1)].append(("m2", c, k))

        # Refuse fixed terminals of two nets that are closer than the spacing rule
        self.fixed = owner = {}
        for net in self.nets:
            for term in self.terms[net]:
                if term.fixed:
                    for node in term.nodes:
                        owner[node] = net
        for node, net in owner.items():
            for other in self.clash[node]:
                if owner.get(other, net) != net:
                    raise RouteError(
                        f"{cell}: terminals of {net} and {owner[other]} at x = {grid.xs[node[1]]} and "
                        f"{grid.xs[other[1]]} um are closer than the Metal1 spacing allows",
                        [net, owner[other]])

        # Keep each net near its own terminals
        self.window = {}
        for net in self.nets:
            cols = [n[1] for term in self.terms[net] if term.kind != "rail" for n in term.nodes]
            low = grid.xs[min(cols)] - MARGIN_UM
            high = grid.xs[max(cols)] + MARGIN_UM
            self.window[net] = (min(i for i, x in enumerate(grid.xs) if x >= low),
                                max(i for i, x in enumerate(grid.xs) if x <= high))

        # Pin runs: vertical Metal1 across a Metal2 track
        self.pin_runs = {}
        for port in self.ports:
            runs = []
            for index, (kind, a, b, _) in enumerate(self.edges):
                if kind == "m1v" and a[1] in self.m2_cols and a[2] >= 2 and b[2] <= top - 2:
                    if self.allowed(port, a) and self.allowed(port, b):
                        runs.append(index)
            if not runs:
                raise RouteError(f"{cell}: port {port} cannot reach a Metal2 track", [port])
            self.pin_runs[port] = runs
            nodes = sorted({self.edges[i][1] for i in runs} | {self.edges[i][2] for i in runs})
            self.terms[port].append(Terminal(port, nodes, kind="pin"))

    def neighbours(self):
        """Pairs of nodes whose metal would run side by side: one track apart, or one column within reach."""
        xs = self.grid.xs
        pairs = []
        for layer, c, k in self.nodes:
            if layer == "m1":
                if k + 1 <= self.top:
                    pairs.append((("m1", c, k), ("m1", c, k + 1)))
                for d in range(c + 1, len(xs)):
                    if xs[d] - xs[c] > NEAR_UM:
                        break
                    pairs.append((("m1", c, k), ("m1", d, k)))
            else:
                for d in self.m2_cols:
                    if 0 < xs[d] - xs[c] <= NEAR_UM:
                        pairs.append((("m2", c, k), ("m2", d, k)))
        return pairs

    def stub_edges(self, term):
        """Edges inside a supply stub."""
        if term.kind != "diffusion":
            return []
        nodes = set(term.nodes)
        found = []
        for node in term.nodes:
            for other, index in self.adjacent[node]:
                if other in nodes and self.edges[index][0] == "m1v":
                    found.append(index)
        return sorted(set(found))

    def allowed(self, net, node):
        layer, c, k = node

        # A rail runs the whole width, whatever its net's window
        if layer == "m1" and (k, net) in ((0, "VSS"), (self.top, "VDD")):
            return True
        low, high = self.window[net]
        if not low <= c <= high:
            return False
        if layer == "m2":
            return net not in SUPPLIES
        if k in (0, 1):
            return net == "VSS"
        if k in (self.top, self.top - 1):
            return net == "VDD"
        return True

    def edge_allowed(self, net, index):
        kind, a, b, _ = self.edges[index]
        if not (self.allowed(net, a) and self.allowed(net, b)):
            return False
        if kind == "m1v" and a[2] == 0 and net != "VSS":
            return False
        return True


def maze(problem):
    """Negotiated-congestion maze routing; a start for the CP-SAT model."""
    history = {}
    fixed = problem.fixed
    trees = {}
    occupied = {}
    for round_ in range(MAZE_ROUNDS):
        factor = 0.5 * (1.3 ** round_)

        # Rip up and reroute each net against the others' present routes
        for net in problem.nets:
            for node in trees.get(net, {}).get("nodes", ()):
                occupied[node].discard(net)
            tree = _route_net(problem, net, occupied, history, factor, fixed)
            if tree is None:
                return None
            trees[net] = tree
            for node in tree["nodes"]:
                occupied.setdefault(node, set()).add(net)

        crowded = set()
        for node, nets in occupied.items():
            if len(nets) > 1:
                crowded.add(node)
            for other in problem.clash[node]:
                if nets and occupied.get(other, set()) - nets:
                    crowded.add(node)
        if not crowded:
            return trees
        for node in crowded:
            history[node] = history.get(node, 0.0) + 1.0
    return None


def _route_net(problem, net, occupied, history, factor, fixed):
    """Join one net's terminals one by one through the cheapest path."""
    terms = problem.terms[net]

    def crowding(node):
        count = len(occupied.get(node, set()) - {net})
        count += sum(1 for other in problem.clash[node] if occupied.get(other, set()) - {net})
        return count

    def node_cost(node):
        if fixed.get(node, net) != net:
            return None
        if not problem.allowed(net, node):
            return None
        return (5 + 20 * history.get(node, 0.0)) * (1 + factor * crowding(node))

    first = terms[0]
    tree_nodes = set()
    tree_edges = set()
    reached = {}
    if first.fixed:
        tree_nodes.update(first.nodes)
        reached[0] = first.nodes[0]
    remaining = list(range(1, len(terms))) if first.fixed else list(range(len(terms)))
    if not first.fixed and len(terms) == 1:
        options = [n for n in first.nodes if node_cost(n) is not None]
        if not options:
            return None
        best = min(options, key=node_cost)
        return {"nodes": {best}, "edges": set(), "reached": {0: best}}
    if not first.fixed:
        # Start from the cheapest node of the first terminal
        options = [n for n in first.nodes if node_cost(n) is not None]
        if not options:
            return None
        start = min(options, key=lambda n: (node_cost(n), n))
        tree_nodes.add(start)
        reached[0] = start
        remaining.remove(0)

    while remaining:
        targets = {}
        for index in remaining:
            for node in terms[index].nodes:
                targets.setdefault(node, []).append(index)
        found = _dijkstra(problem, net, tree_nodes, targets, node_cost)
        if found is None:
            return None
        end, path, path_edges = found
        tree_nodes.update(path)
        tree_edges.update(path_edges)
        index = min(targets[end])
        reached[index] = end
        if terms[index].fixed:
            tree_nodes.update(terms[index].nodes)
            tree_edges.update(problem.stub_edges(terms[index]))
        if terms[index].kind == "pin":
            run = _pin_run(problem, net, end, node_cost)
            if run is None:
                return None
            other, edge = run
            tree_nodes.add(other)
            tree_edges.add(edge)
        remaining.remove(index)
        # A node already in the tree may meet other terminals too
        for other_index in list(remaining):
            if terms[other_index].kind == "pin":
                continue
            hit = [n for n in terms[other_index].nodes if n in tree_nodes]
            if hit:
                reached[other_index] = hit[0]
                remaining.remove(other_index)
                if terms[other_index].fixed:
                    tree_nodes.update(terms[other_index].nodes)
                    tree_edges.update(problem.stub_edges(terms[other_index]))
    return {"nodes": tree_nodes, "edges": tree_edges, "reached": reached}


def _pin_run(problem, net, node, node_cost):
    """The cheaper vertical neighbour that makes a pin run with this node."""
    best = None
    for index in problem.pin_runs[net]:
        _, a, b, cost = problem.edges[index]
        if node in (a, b):
            other = b if node == a else a
            value = node_cost(other)
            if value is not None and (best is None or (value, index) < best[0]):
                best = ((value, index), other, index)
    if best is None:
        return None
    return best[1], best[2]


def _dijkstra(problem, net, sources, targets, node_cost):
    distance = {}
    previous = {}
    heap = []
    for node in sorted(sources):
        distance[node] = 0.0
        heapq.heappush(heap, (0.0, node))
    while heap:
        cost, node = heapq.heappop(heap)
        if cost > distance.get(node, float("inf")):
            continue
        if node in targets and node not in sources:
            path = [node]
            edges = []
            while path[-1] not in sources:
                before, edge = previous[path[-1]]
                edges.append(edge)
                path.append(before)
            return node, path, edges
        for other, index in problem.adjacent[node]:
            if not problem.edge_allowed(net, index):
                continue
            step = node_cost(other)
            if step is None:
                continue
            total = cost + problem.edges[index][3] + step
            if total < distance.get(other, float("inf")) - 1e-9:
                distance[other] = total
                previous[other] = (node, index)
                heapq.heappush(heap, (total, other))
    # A target inside the sources is reached already
    for node in sorted(sources):
        if node in targets:
            return node, [node], []
    return None


def route(cell, geometry, template, ports, time_limit=TIME_LIMIT):
    """Connect every net with CP-SAT, started from a maze route."""
    problem = Problem(cell, geometry, template, ports)
    start = maze(problem)
    model, variables = _model(problem)
    best = None
    seconds = 0.0
    if start is not None:
        _hint(model, variables, problem, start)

        # Check the maze route against every constraint of the model
        check = _solver(time_limit)
        check.parameters.fix_variables_to_their_hinted_value = True
        status = check.solve(model)
        seconds += check.wall_time
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            best = (check.objective_value, _read(problem, variables, check), "maze route, checked")

    # Shorten the wire from there
    solver = _solver(time_limit)
    status = solver.solve(model)
    seconds += solver.wall_time
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        if best is None or solver.objective_value < best[0]:
            best = (solver.objective_value, _read(problem, variables, solver), solver.status_name(status))
    if best is None:
        open_nets = [n for n in problem.nets if len(problem.terms[n]) > 1]
        raise RouteError(f"{cell}: no routing in {geometry.width} um", open_nets)
    result = best[1]
    result.status = best[2]
    result.seconds = seconds
    return result


def _solver(time_limit):
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = time_limit
    return solver


def _model(problem):
    """Every net connected, one net a node, clashing nodes apart, least wire."""
    model = cp_model.CpModel()
    use = {}
    edge_var = {}
    for net in problem.nets:
        for node in problem.nodes:
            if problem.allowed(net, node):
                use[net, node] = model.new_bool_var("")
        for index, (_, a, b, _) in enumerate(problem.edges):
            if problem.edge_allowed(net, index):
                e = model.new_bool_var("")
                edge_var[net, index] = e
                model.add_implication(e, use[net, a])
                model.add_implication(e, use[net, b])

    # Fixed nodes
    fixed = problem.fixed
    for net in problem.nets:
        for term in problem.terms[net]:
            if term.fixed:
                for node in term.nodes:
                    model.add(use[net, node] == 1)
                for index in problem.stub_edges(term):
                    model.add(edge_var[net, index] == 1)

    # One net a node, and clashing nodes for one net only
    owners = {}
    for (net, node), v in use.items():
        owners.setdefault(node, []).append((net, v))
    for node, members in owners.items():
        for net, v in members:
            if node in fixed and net != fixed[node]:
                model.add(v == 0)
        model.add_at_most_one(v for _, v in members)
    for node, others in problem.clash.items():
        for other in others:
            if other < node:
                continue
            for net, v in owners.get(node, []):
                rivals = [w for n, w in owners.get(other, []) if n != net]
                if rivals:
                    model.add(v + sum(rivals) <= 1)

    # One path from the first terminal to each other terminal
    flows = {}
    ends = {}
    for net in problem.nets:
        terms = problem.terms[net]
        if len(terms) == 1:
            model.add(sum(use[net, n] for n in terms[0].nodes if (net, n) in use) >= 1)
            continue
        arcs = [(index, problem.edges[index][1], problem.edges[index][2])
                for index in range(len(problem.edges)) if (net, index) in edge_var]
        roots = [n for n in terms[0].nodes if (net, n) in use]
        for number in range(1, len(terms)):
            term = terms[number]
            inflow = {}
            outflow = {}
            for index, a, b in arcs:
                forward = model.new_bool_var("")
                backward = model.new_bool_var("")
                model.add(forward + backward <= edge_var[net, index])
                flows[net, number, index] = (forward, backward)
                outflow.setdefault(a, []).append(forward)
                inflow.setdefault(b, []).append(forward)
                outflow.setdefault(b, []).append(backward)
                inflow.setdefault(a, []).append(backward)
            sources = {}
            for node in roots:
                f = model.new_bool_var("")
                model.add_implication(f, use[net, node])
                inflow.setdefault(node, []).append(f)
                sources[node] = f
            model.add_exactly_one(sources.values())
            sinks = {}
            for node in term.nodes:
                if (net, node) not in use:
                    continue
                f = model.new_bool_var("")
                model.add_implication(f, use[net, node])
                if term.kind == "pin":
                    touching = [edge_var[net, i] for i in problem.pin_runs[net]
                                if node in problem.edges[i][1:3] and (net, i) in edge_var]
                    model.add(sum(touching) >= 1).only_enforce_if(f)
                outflow.setdefault(node, []).append(f)
                sinks[node] = f
            if not sinks:
                raise RouteError(f"{problem.cell}: a terminal of {net} lies outside its window", [net])
            model.add_exactly_one(sinks.values())
            ends[net, number] = (sources, sinks)
            for node in sorted(set(inflow) | set(outflow)):
                model.add(sum(inflow.get(node, [])) == sum(outflow.get(node, [])))

    costs = [problem.edges[index][3] * e for (net, index), e in edge_var.items()]
    costs += [5 * v for v in use.values()]

    # Keep inputs away from the outputs they drive
    # Metal beside its own output couples an input to the opposite edge, which counts twice in its delay.
    for first, second in problem.neighbours():
        for net_in, net_out in problem.facing:
            for a, b in ((first, second), (second, first)):
                if (net_in, a) in use and (net_out, b) in use:
                    near = model.new_bool_var("")
                    model.add(near >= use[net_in, a] + use[net_out, b] - 1)
                    costs.append(COUPLING * near)
    model.minimize(sum(costs))
    return model, {"use": use, "edge": edge_var, "flow": flows, "ends": ends}


def _hint(model, variables, problem, trees):
    """Start the solver from the maze route."""
    for (net, node), v in variables["use"].items():
        model.add_hint(v, node in trees[net]["nodes"])
    for (net, index), e in variables["edge"].items():
        model.add_hint(e, index in trees[net]["edges"])
    for net in problem.nets:
        terms = problem.terms[net]
        tree = trees[net]
        starts = set(terms[0].nodes) & tree["nodes"]
        for number in range(1, len(terms)):
            if (net, number) not in variables["ends"]:
                continue
            sources, sinks = variables["ends"][net, number]
            end = tree["reached"].get(number)
            root, path = _tree_path(problem, tree, starts, end) if end is not None else (None, None)
            used = {}
            if path is not None:
                for a, b, index in path:
                    used[index] = a == problem.edges[index][1]
            for node, f in sources.items():
                model.add_hint(f, path is not None and node == root)
            for node, f in sinks.items():
                model.add_hint(f, path is not None and node == end)
            for index in range(len(problem.edges)):
                pair = variables["flow"].get((net, number, index))
                if pair is None:
                    continue
                forward, backward = pair
                model.add_hint(forward, used.get(index) is True)
                model.add_hint(backward, used.get(index) is False)


def _tree_path(problem, tree, starts, end):
    """The path in a tree from any of the start nodes to the end, as (from, to, edge) steps."""
    links = {}
    for index in tree["edges"]:
        _, a, b, _ = problem.edges[index]
        links.setdefault(a, []).append((b, index))
        links.setdefault(b, []).append((a, index))
    previous = {end: None}
    queue = [end]
    found = None
    while queue:
        node = queue.pop(0)
        if node in starts:
            found = node
            break
        for other, index in sorted(links.get(node, [])):
            if other not in previous:
                previous[other] = (node, index)
                queue.append(other)
    if found is None:
        return None, None
    steps = []
    node = found
    while previous[node] is not None:
        after, index = previous[node]
        steps.append((node, after, index))
        node = after
    return found, steps


def _read(problem, variables, solver):
    result = Routing(grid=problem.grid)
    for net in problem.nets:
        shapes = {"m1": set(), "m2": set(), "m1_edges": set(), "m2_edges": set(), "vias": set()}
        for (n, node), v in variables["use"].items():
            if n == net and solver.value(v):
                shapes[node[0]].add(node[1:])
        for (n, index), e in variables["edge"].items():
            if n != net or not solver.value(e):
                continue
            kind, a, b, _ = problem.edges[index]
            if kind in ("m1h", "m1v"):
                shapes["m1_edges"].add((a[1:], b[1:]))
            elif kind == "m2":
                shapes["m2_edges"].add((a[1:], b[1:]))
            else:
                shapes["vias"].add(a[1:])
        # The metal of fixed terminals and where the flows start; a terminal with several
        # candidate nodes may hold stray ones that no flow uses
        seeds = {node for (n, _), (sources, _) in variables["ends"].items() if n == net
                 for node, f in sources.items() if solver.value(f)}
        seeds.update(node for term in problem.terms[net] if term.fixed for node in term.nodes)
        if not seeds:
            seeds = {node for node in problem.terms[net][0].nodes if node[1:] in shapes[node[0]]}
        result.nets[net] = _connected(problem, net, shapes, seeds)
        shapes = result.nets[net]
        contacts = set()
        for term in problem.terms[net]:
            if term.kind == "diffusion":
                contacts.update(node[1:] for node in term.contacts if node in term.nodes and node[1:] in shapes["m1"])
        result.contacts[net] = contacts
    for net in problem.nets:
        for term in problem.terms[net]:
            if term.kind == "gate":
                result.gates.update(node[1:] for node in term.nodes)
    for port, runs in problem.pin_runs.items():
        chosen = []
        for index in runs:
            e = variables["edge"].get((port, index))
            if e is not None and solver.value(e):
                _, a, b, _ = problem.edges[index]
                if (a[1:], b[1:]) in result.nets[port]["m1_edges"]:
                    chosen.append((a[1:], b[1:]))
        result.pins[port] = chosen
    return result


def _connected(problem, net, shapes, seeds):
    """The metal of a net that is joined to its seeds, the nodes where its flows start.

    A solution that is feasible but not optimal may hold wire that touches nothing, and a pin
    drawn on such wire would be cut off from its net. It may also use a spare contact node of a
    diffusion, which would be drawn as a contact and pad that only the diffusion joins.
    """
    links = {}
    for a, b in shapes["m1_edges"]:
        links.setdefault(("m1", *a), []).append(("m1", *b))
        links.setdefault(("m1", *b), []).append(("m1", *a))
    for a, b in shapes["m2_edges"]:
        links.setdefault(("m2", *a), []).append(("m2", *b))
        links.setdefault(("m2", *b), []).append(("m2", *a))
    for node in shapes["vias"]:
        links.setdefault(("m1", *node), []).append(("m2", *node))
        links.setdefault(("m2", *node), []).append(("m1", *node))
    used = {("m1", *node) for node in shapes["m1"]} | {("m2", *node) for node in shapes["m2"]}
    seen = sorted(node for node in seeds if node in used)
    if not seen:
        raise RouteError(f"{problem.cell}: no used metal of {net} at the start of its flows", [net])
    reached = set(seen)
    while seen:
        for other in links.get(seen.pop(), []):
            if other not in reached:
                reached.add(other)
                seen.append(other)
    return {
        "m1": {node[1:] for node in reached if node[0] == "m1"},
        "m2": {node[1:] for node in reached if node[0] == "m2"},
        "m1_edges": {(a, b) for a, b in shapes["m1_edges"] if ("m1", *a) in reached},
        "m2_edges": {(a, b) for a, b in shapes["m2_edges"] if ("m2", *a) in reached},
        "vias": {node for node in shapes["vias"] if ("m1", *node) in reached},
    }
