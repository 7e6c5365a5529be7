// The kit's layer names (sg13g2.lyp "Layer.purpose") the engine draws on.
#pragma once

namespace otadia::layers {
inline constexpr const char* kActiv = "Activ.drawing";
inline constexpr const char* kPoly = "GatPoly.drawing";
inline constexpr const char* kCont = "Cont.drawing";
inline constexpr const char* kM1 = "Metal1.drawing";
inline constexpr const char* kM1Text = "Metal1.text";
inline constexpr const char* kVia1 = "Via1.drawing";
inline constexpr const char* kM2 = "Metal2.drawing";
inline constexpr const char* kM2Text = "Metal2.text";
inline constexpr const char* kNWell = "NWell.drawing";
inline constexpr const char* kPSD = "pSD.drawing";
}  // namespace otadia::layers
