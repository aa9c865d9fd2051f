// -----------------------------------------------------------------------------
// lef.cpp  cell and site LEF writer
// -----------------------------------------------------------------------------
#include "lef.h"

#include <algorithm>
#include <iomanip>
#include <sstream>

namespace ocring {

namespace {

std::string um(Coord v) {
  std::ostringstream out;
  out << std::fixed << std::setprecision(3) << to_um(v);
  std::string s = out.str();
  while (s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  return s;
}

void rects(std::ostringstream& out, const char* layer, std::vector<Rect> list, const char* indent) {
  if (list.empty()) return;
  std::sort(list.begin(), list.end());
  list.erase(std::unique(list.begin(), list.end()), list.end());
  out << indent << "LAYER " << layer << " ;\n";
  for (const Rect& r : list)
    out << indent << "  RECT " << um(r.x1) << " " << um(r.y1) << " " << um(r.x2) << " " << um(r.y2) << " ;\n";
}

const char* lef_class(CellClass kind) {
  switch (kind) {
    case CellClass::Spacer: return "CORE SPACER";
    case CellClass::Welltap: return "CORE WELLTAP";
    case CellClass::Core: break;
  }
  return "CORE";
}

}  // namespace

std::string site_lef(const Template& tech) {
  std::ostringstream out;
  out << "# written by ocring library from " << tech.path << "\n"
      << "VERSION 5.8 ;\n"
      << "BUSBITCHARS \"[]\" ;\n"
      << "DIVIDERCHAR \"/\" ;\n\n"
      << "SITE " << tech.site << "\n"
      << "  CLASS CORE ;\n"
      << "  SYMMETRY Y ;\n"
      << "  SIZE " << um(tech.site_width) << " BY " << um(tech.height) << " ;\n"
      << "END " << tech.site << "\n\n"
      << "END LIBRARY\n";
  return out.str();
}

std::string cell_lef(const Template& tech, const Cell& cell, const Layout& layout) {
  std::ostringstream out;
  const std::string& name = cell.name;
  out << "# written by ocring generate from " << cell.circuit.path << " and " << cell.recipe.path << "\n"
      << "VERSION 5.8 ;\n"
      << "BUSBITCHARS \"[]\" ;\n"
      << "DIVIDERCHAR \"/\" ;\n\n"
      << "MACRO " << name << "\n"
      << "  CLASS " << lef_class(cell.recipe.cell_class) << " ;\n"
      << "  ORIGIN 0 0 ;\n"
      << "  FOREIGN " << name << " 0 0 ;\n"
      << "  SIZE " << um(layout.width) << " BY " << um(layout.height) << " ;\n"
      << "  SYMMETRY X Y ;\n"
      << "  SITE " << tech.site << " ;\n";

  // pins in the schematic's port order
  for (const std::string& port : cell.circuit.ports) {
    out << "  PIN " << port << "\n";
    if (port == cell.recipe.power || port == cell.recipe.ground) {
      out << "    DIRECTION INOUT ;\n"
          << "    USE " << (port == cell.recipe.power ? "POWER" : "GROUND") << " ;\n"
          << "    SHAPE ABUTMENT ;\n";
    } else {
      const Pin* pin = cell.recipe.pin(port);
      out << "    DIRECTION " << (pin->direction == Direction::Input ? "INPUT" : "OUTPUT") << " ;\n"
          << "    USE SIGNAL ;\n";
    }
    out << "    PORT\n";
    rects(out, "Metal1", layout.rects(Layer::Metal1, port), "      ");
    rects(out, "Metal2", layout.rects(Layer::Metal2, port), "      ");
    out << "    END\n"
        << "  END " << port << "\n";
  }

  // everything else is an obstruction
  std::vector<Rect> m1, via, m2;
  auto is_port = [&](const std::string& net) {
    return std::find(cell.circuit.ports.begin(), cell.circuit.ports.end(), net) != cell.circuit.ports.end();
  };
  for (const Shape& s : layout.shapes) {
    if (s.layer == Layer::Via1) via.push_back(s.rect);
    if (is_port(s.net)) continue;
    if (s.layer == Layer::Metal1) m1.push_back(s.rect);
    if (s.layer == Layer::Metal2) m2.push_back(s.rect);
  }
  if (!m1.empty() || !via.empty() || !m2.empty()) {
    out << "  OBS\n";
    rects(out, "Metal1", m1, "    ");
    rects(out, "Via1", via, "    ");
    rects(out, "Metal2", m2, "    ");
    out << "  END\n";
  }
  out << "END " << name << "\n\n"
      << "END LIBRARY\n";
  return out.str();
}

}  // namespace ocring
