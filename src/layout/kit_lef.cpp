// Macro sizes from a LEF library
#include "layout/kit_lef.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "core/error.h"

namespace tavel {

MacroSize macro_size(const std::string& path, const std::string& macro) {
    std::ifstream file(path);
    if (!file) throw Error(path + ": cannot open");

    // Find the macro, then its SIZE before the first PIN or END
    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        std::string word;
        if (!(words >> word)) continue;
        if (!inside) {
            std::string name;
            inside = word == "MACRO" && (words >> name) && name == macro;
            continue;
        }
        if (word == "PIN" || word == "END" || word == "MACRO") break;
        if (word != "SIZE") continue;

        std::string by, end, rest;
        double width = 0, height = 0;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (!(words >> width >> by >> height >> end) || by != "BY" || end != ";" || (words >> rest))
            throw Error(where + "SIZE of " + macro + " does not read as SIZE w BY h ;");
        if (!std::isfinite(width) || !std::isfinite(height) || width <= 0 || height <= 0)
            throw Error(where + "SIZE of " + macro + " is not positive");
        return {(int)std::lround(width * 1000), (int)std::lround(height * 1000)};
    }
    throw Error(path + ": " + (inside ? "no SIZE in macro " : "no macro ") + macro);
}

std::string kit_lef_path() {
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
}

}  // namespace tavel
