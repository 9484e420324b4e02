from dataclasses import dataclass

from ..caps import HALVES


@dataclass(frozen=True)
class Site:
    column: int
    row: int


class Placement:
    """Common-centroid placement of both halves on a square grid of active sites.

    The n half sits on the point mirror of the p half, so every element of the
    two halves together has its centroid at the centre. Elements with an even
    count of single units are placed in quads, which also centres each half.
    """

    def __init__(self, array, size=15):
        self.array = array
        self.size = size
        self.centre = (size - 1) / 2
        self.sites = {}
        self._place()

    def mirror(self, site):
        last = self.size - 1
        return Site(last - site.column, last - site.row)

    def _free(self, site):
        return 0 <= site.column < self.size and 0 <= site.row < self.size and site not in self.sites

    def _distance(self, column, row):
        return (column - self.centre) ** 2 + (row - self.centre) ** 2

    def _candidates(self):
        sites = [Site(c, r) for c in range(self.size) for r in range(self.size)]
        return sorted(sites, key=lambda s: (self._distance(s.column, s.row), s.row, s.column))

    def _place(self):
        units = {h: self.array.units(h) for h in HALVES}
        chains = {h: {} for h in HALVES}
        singles = {h: {} for h in HALVES}
        for half in HALVES:
            for unit in units[half]:
                key = (unit.element, unit.branch)
                if unit.chain > 1:
                    chains[half].setdefault(key, []).append(unit)
                else:
                    singles[half].setdefault(unit.element, []).append(unit)

        centre_site = Site(int(self.centre), int(self.centre))
        self.sites[centre_site] = None
        self.spare_budget = self.size ** 2 - sum(len(units[h]) for h in HALVES)

        # SERIES CHAINS
        order = sorted(chains["p"], key=lambda k: (-len(chains["p"][k]), k))
        for key in order:
            self._place_chain(chains["p"][key], chains["n"][key])
        for site in self.trapped():
            self.sites[site] = None

        # SINGLE UNITS
        for element in sorted(singles["p"], key=lambda e: (len(singles["p"][e]), e)):
            if not element.startswith("ca"):
                self._place_singles(singles["p"][element], singles["n"][element])
        for element in sorted(e for e in singles["p"] if e.startswith("ca")):
            self._place_singles(singles["p"][element], singles["n"][element])

        self.sites = {site: unit for site, unit in self.sites.items() if unit is not None}

    # EXITS OF BOTTOM-PLATE TRACKS
    @staticmethod
    def is_inner(unit):
        return unit is not None and unit.chain > 1 and unit.position < unit.chain - 1

    def inner_columns(self, row, sites=None):
        sites = self.sites if sites is None else sites
        return [c for c in range(self.size) if self.is_inner(sites.get(Site(c, row)))]

    def exits(self, site, sites=None):
        """Sides to which a track can leave a site without passing under a floating chain plate."""
        inner = self.inner_columns(site.row, sites)
        sides = []
        if all(c > site.column for c in inner):
            sides.append("left")
        if all(c < site.column for c in inner):
            sides.append("right")
        return sides

    def exit_side(self, site):
        sides = self.exits(site)
        if not sides:
            raise RuntimeError(f"bottom plate at {site} is boxed in by chain plates")
        unit = self.sites[site]
        preferred = "left" if unit.half == "p" else "right"
        return preferred if preferred in sides else sides[0]

    def trapped(self, sites=None):
        sites = self.sites if sites is None else sites
        found = []
        for row in range(self.size):
            for column in range(self.size):
                site = Site(column, row)
                if not self.is_inner(sites.get(site)) and not self.exits(site, sites):
                    found.append(site)
        return found

    def _place_chain(self, chain_p, chain_n):
        length = len(chain_p)
        best = None
        for column in range(self.size):
            for start in range(self.size - length + 1):
                run = [Site(column, start + i) for i in range(length)]
                mirrored = sorted((self.mirror(s) for s in run), key=lambda s: s.row)
                if any(not self._free(s) for s in run + mirrored) or set(run) & set(mirrored):
                    continue
                score = self._distance(column, start + (length - 1) / 2)
                if best is not None and score >= best[0]:
                    continue
                trial = dict(self.sites)
                trial.update(zip(run, chain_p))
                trial.update(zip(mirrored, chain_n))
                trapped = self.trapped(trial)
                if any(trial.get(site) is not None for site in trapped):
                    continue
                spares = sum(1 for unit in trial.values() if unit is None)
                if spares + sum(1 for site in trapped if site not in trial) > self.spare_budget:
                    continue
                best = (score, run, mirrored)
        if best is None:
            raise RuntimeError(f"no room for a chain of {length} units")
        _, run, mirrored = best
        for unit, site in zip(chain_p, run):
            self.sites[site] = unit
        for unit, site in zip(chain_n, mirrored):
            self.sites[site] = unit

    def _place_singles(self, units_p, units_n):
        pending_p, pending_n = list(units_p), list(units_n)
        last = self.size - 1
        for site in self._candidates():
            if len(pending_p) < 2:
                break
            quad_p = [site, Site(last - site.column, last - site.row)]
            quad_n = [Site(last - site.column, site.row), Site(site.column, last - site.row)]
            if len(set(quad_p + quad_n)) < 4 or any(not self._free(s) for s in quad_p + quad_n):
                continue
            for s in quad_p:
                self.sites[s] = pending_p.pop(0)
            for s in quad_n:
                self.sites[s] = pending_n.pop(0)
        for site in self._candidates():
            if not pending_p:
                break
            pair = self.mirror(site)
            if pair == site or not self._free(site) or not self._free(pair):
                continue
            self.sites[site] = pending_p.pop(0)
            self.sites[pair] = pending_n.pop(0)
        if pending_p or pending_n:
            raise RuntimeError("array is full")

    def spares(self):
        return [Site(c, r) for c in range(self.size) for r in range(self.size)
                if Site(c, r) not in self.sites]

    def centroids(self):
        """Centroid offset from the centre, in sites, per element and half and for both halves."""
        sums = {}
        for site, unit in self.sites.items():
            for key in ((unit.element, unit.half), (unit.element, "both")):
                entry = sums.setdefault(key, [0.0, 0.0, 0])
                entry[0] += site.column
                entry[1] += site.row
                entry[2] += 1
        return {key: (sx / n - self.centre, sy / n - self.centre) for key, (sx, sy, n) in sums.items()}
