from luzline.layout.cell import CellBuilder, CellError, build
from luzline.layout.devices import DeviceError
from luzline.layout.router import RouteError
from luzline.layout.spice import NetlistError

LayoutErrors = (CellError, DeviceError, NetlistError, RouteError)

__all__ = ["build", "CellBuilder", "LayoutErrors", "CellError", "DeviceError", "NetlistError", "RouteError"]
