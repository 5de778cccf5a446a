#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

namespace icorra {

using Levels = std::map<std::string, bool>;

// A Liberty function: ! and ' negate, ^ is exclusive or, & * and juxtaposition are and,
// | and + are or, 0 and 1 are constants.
class Function {
public:
    static Function parse(const std::string& text);
    bool evaluate(const Levels& levels) const;
    std::vector<std::string> variables() const;
    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

}
