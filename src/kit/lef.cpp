#include "kit/lef.hpp"

#include "spice/deck.hpp"

#include <sstream>
#include <stdexcept>

namespace icorra {

double macro_area(const std::filesystem::path& lef, const std::string& macro) {
    std::istringstream words(read_text(lef));
    std::string word;
    bool inside = false;
    while (words >> word) {
        if (word == "MACRO") {
            std::string name;
            words >> name;
            inside = name == macro;
        } else if (inside && word == "SIZE") {
            std::string by, end;
            double width = 0, height = 0;
            if (!(words >> width >> by >> height >> end) || by != "BY" || end != ";" || width <= 0 || height <= 0)
                throw std::runtime_error(lef.string() + ": SIZE of " + macro + " does not read as W BY H ;");
            return width * height;
        } else if (inside && word == "END") {
            std::string name;
            words >> name;
            if (name == macro)
                break;
        }
    }
    throw std::runtime_error(lef.string() + " has no SIZE for MACRO " + macro);
}

}
