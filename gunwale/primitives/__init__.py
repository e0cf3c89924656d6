"""Drawing primitives under the library's calls: via stacks, rings, matched pairs and mirrors."""
from .vias import via_stack, contact_row
from .rings import guard_ring, RING_KINDS
from .pair import pair, mirror
