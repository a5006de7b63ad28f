import numpy as np


class LinearError(Exception):
    pass


class Network:
    """Nodal admittance matrix of a linear small-signal circuit, reduced to its ports."""

    def __init__(self, grounds):
        self.grounds = {name.lower() for name in grounds}
        self.nodes = {}
        self.branches = []
        self.sources = []

    def _index(self, name):
        name = name.lower()
        if name in self.grounds:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def admittance(self, first, second, value):
        self.branches.append((self._index(first), self._index(second), value))

    def resistor(self, first, second, ohms):
        if not ohms > 0:
            raise LinearError(f"resistance {ohms!r} between {first} and {second} is not positive")
        self.admittance(first, second, lambda omega: 1 / ohms)

    def conductance(self, first, second, siemens):
        self.admittance(first, second, lambda omega: siemens)

    def capacitor(self, first, second, farads):
        self.admittance(first, second, lambda omega: 1j * omega * farads)

    def inductor(self, first, second, henries):
        if not henries > 0:
            raise LinearError(f"inductance {henries!r} between {first} and {second} is not positive")
        self.admittance(first, second, lambda omega: 1 / (1j * omega * henries))

    def transconductance(self, plus, minus, control_plus, control_minus, siemens):
        """A current of siemens times V(control_plus, control_minus) that leaves PLUS and enters MINUS."""
        self.sources.append(
            (self._index(plus), self._index(minus), self._index(control_plus), self._index(control_minus), siemens)
        )

    def matrix(self, omega):
        size = len(self.nodes)
        matrix = np.zeros((size, size), dtype=complex)
        for first, second, value in self.branches:
            y = value(omega)
            for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
                if row is not None and column is not None:
                    matrix[row, column] += sign * y
        for plus, minus, control_plus, control_minus, g in self.sources:
            for row, row_sign in ((plus, 1), (minus, -1)):
                for column, column_sign in ((control_plus, 1), (control_minus, -1)):
                    if row is not None and column is not None:
                        matrix[row, column] += row_sign * column_sign * g
        return matrix

    def ports(self, names, omega):
        """Admittance matrix seen at the nodes NAMES with every other node left free."""
        missing = [name for name in names if name.lower() not in self.nodes]
        if missing:
            raise LinearError(f"no element touches {', '.join(missing)}")
        ports = [self.nodes[name.lower()] for name in names]
        inner = [index for index in range(len(self.nodes)) if index not in ports]
        full = self.matrix(omega)
        outer = full[np.ix_(ports, ports)]
        if not inner:
            return outer
        try:
            reduced = np.linalg.solve(full[np.ix_(inner, inner)], full[np.ix_(inner, ports)])
        except np.linalg.LinAlgError:
            raise LinearError("the network has a node that nothing ties to the ports or to ground") from None
        return outer - full[np.ix_(ports, inner)] @ reduced
