// -----------------------------------------------------------------------------
// gds.h  GDSII stream writer, boundaries and texts only
// -----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "layout.h"
#include "template.h"

namespace ocring {

// Bytes of a one-cell library; shapes are sorted so that a rebuild is byte-equal.
std::vector<unsigned char> gds_bytes(const Template& tech, const Layout& layout);

void write_gds(const Template& tech, const Layout& layout, const std::string& path);

// GDSII eight-byte real, excess-64 base-16.
std::vector<unsigned char> gds_real8(double value);

}  // namespace ocring
